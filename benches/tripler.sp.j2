* Tripler transient at {{ "%g" % (frequency / 1e9) }} GHz, {{ "%g" % power_dbm }} dBm available
.include {{ header }}
.include {{ netlist }}

* supplies and ground through the package, {{ "%g" % (package_h * 1e9) }} nH a pad
vvcc vcc_pad 0 dc {{ vcc }}{% if tone == "vcc" %} sin({{ vcc }} {{ tone_v }} {{ tone_hz }}){% endif %}
lvcc vcc_pad vcc {{ package_h }}
vvdd vdd_pad 0 dc {{ vdd }}{% if tone == "vdd" %} sin({{ vdd }} {{ tone_v }} {{ tone_hz }}){% endif %}
lvdd vdd_pad vdd {{ package_h }}
vvss vss_pad 0 dc 0
lvss vss_pad vss {{ package_h }}

* bias code {{ code }} from the sensor logic on vdd
{%- for bit in bits %}
ebit{{ 4 - loop.index0 }} bias_code{{ 4 - loop.index0 }} vss vdd vss {{ bit }}
{%- endfor %}

* 50 ohm source and load returned to the on-chip vss (probe ground)
bsource source vss v = {{ amplitude }}*sin({{ omega }}*time)
rsource source rf_in 50
rload rf_out vss 50

xdut rf_in rf_out bias_code4 bias_code3 bias_code2 bias_code1 bias_code0 vcc vdd vss tripler

* copy of the class-C sense resistor, to read its value at this corner
isense 0 sense_copy dc 1m
xr_sense_copy sense_copy 0 0 rppd w={{ sense.w }}u l={{ sense.l }}u


.options method=trap
.control
set num_threads=1
* KLU cut the harmonics run by a sixth and gave the same harmonics to 1e-5 dB at tt
option klu
tran {{ step }} {{ stop }} 0 {{ step }}
linearize {{ vectors | join(" ") }}
set wr_vecnames
set wr_singlescale
set numdgt=15
wrdata {{ output }} {{ vectors | join(" ") }}
.endc
.end
