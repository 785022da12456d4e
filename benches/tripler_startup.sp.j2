* Tripler start-up with both supplies ramped from zero, {{ "%g" % (frequency / 1e9) }} GHz, {{ "%g" % power_dbm }} dBm available
.include {{ header }}
.include {{ netlist }}

* supplies ramped from zero through the package, {{ "%g" % (package_h * 1e9) }} nH a pad
vvcc vcc_pad 0 pwl(0 0 {{ ramp }} {{ vcc }})
lvcc vcc_pad vcc {{ package_h }}
vvdd vdd_pad 0 pwl(0 0 {{ ramp }} {{ vdd }})
lvdd vdd_pad vdd {{ package_h }}
vvss vss_pad 0 dc 0
lvss vss_pad vss {{ package_h }}

* bias code {{ code }} from the sensor logic on vdd, so it rises with vdd
{%- for bit in bits %}
ebit{{ 4 - loop.index0 }} bias_code{{ 4 - loop.index0 }} vss vdd vss {{ bit }}
{%- endfor %}

* 50 ohm source, on from the start, and load returned to the on-chip vss
bsource source vss v = {{ amplitude }}*sin({{ omega }}*time)
rsource source rf_in 50
rload rf_out vss 50

xdut rf_in rf_out bias_code4 bias_code3 bias_code2 bias_code1 bias_code0 vcc vdd vss tripler

.options method=trap klu rshunt=1e12
.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }} uic
let sense = v(vcc) - v(xdut.generator_tap)
let target = v(vcc) - v(xdut.servo_target)
let amp_drop = v(vcc) - v(xdut.output_tap)
linearize v(vcc) v(vdd) sense target v(xdut.x_bias.servo_int) v(xdut.class_c_bias) v(xdut.amp_bias) v(xdut.x_bias.pgate) amp_drop i(vvdd) i(vvcc)
set wr_vecnames
set wr_singlescale
set numdgt=8
wrdata {{ output }} v(vcc) v(vdd) sense target v(xdut.x_bias.servo_int) v(xdut.class_c_bias) v(xdut.amp_bias) v(xdut.x_bias.pgate) amp_drop i(vvdd) i(vvcc)
.endc
.end
