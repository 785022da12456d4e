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
{%- for index in range(sense_units) %}
xr_sense_copy{{ index }} sense_copy 0 0 rppd w={{ sense.w }}u l={{ sense.l }}u
{%- endfor %}

* The class-C servo's integrator starts where the search puts it, and its pre-amplifier's outputs
* start together at their balanced level, so that the servo's amplifiers do not start from the
* fully unbalanced state of an undriven generator. The class-C bases start at the integrator's
* voltage: without them the operating point failed for some mismatch
* samples, as the npn13G2 self-heating went to NaN. class_c_bias stays free, so the buffer
* starts at its own balance and the bases reach it through their feeds within a fraction of a ns.
.param servo_ic={{ guess }}
.param servo_base_ic={{ guess }}
.param servo_pre_ic={{ pre }}
.ic v(xdut.x_bias.servo_int)={servo_ic} v(xdut.base_a)={servo_base_ic}
+ v(xdut.base_b)={servo_base_ic} v(xdut.x_bias.pre_a)={servo_pre_ic} v(xdut.x_bias.pre_b)={servo_pre_ic}

* The reference starts from its running gate voltage: in the simulated copy the start-up kick
* has its gate on vss.
.nodeset v(xdut.x_bias.pgate)={{ pgate }}
{%- if start %}

* supply start
* The class-C stage draws nothing until the drive arrives, so a source draws the servo target's
* current from the generator tap and hands it over within three input periods. Without it the
* tap's fall coupled into the amplifier bases and rang the class-A replica bias for over 100 ns.
* Each listed bias node likewise starts with the rise of its load under drive, as a short run
* with the nodes held reads it. An initial condition in place of these sources would return its
* holding current through ground and ring the whole chip on the package inductors.
btap_start xdut.generator_tap vss i = v(vcc, xdut.servo_target) * 1m / v(sense_copy) * max(0, 1 - time / {{ start.tap_release }})
{%- for node, current in start.loads %}
bstart{{ loop.index0 }} {{ node }} vss i = {{ "%.6e" % current }} * max(0, 1 - time / {{ start.release }})
{%- endfor %}
{%- for node in start.holds %}
vstart_hold{{ loop.index0 }} {{ node }} start_hold{{ loop.index0 }} dc 0
cstart_hold{{ loop.index0 }} start_hold{{ loop.index0 }} vss {{ start.hold_f }}
{%- endfor %}
{%- endif %}


* KLU cut the harmonics run by a sixth and gave the same harmonics to 1e-5 dB at tt; as a dot
* option it outlives the search's resets. A 1 Tohm shunt on every node let the operating point
* converge at fast, where the self-heating of the npn13G2 model otherwise sent some starts to NaN.
* A truncation-error factor of 1 in place of 7 let the first step after the held operating point
* pass where it had failed in the start-up's saturated npn13G2, and moved the harmonics at tt by
* 0.03 dB or less.
.options method=trap trtol=1 klu rshunt=1e12
.control
set num_threads=1
{{ search }}
linearize {{ vectors | join(" ") }}
set wr_vecnames
set wr_singlescale
set numdgt=15
wrdata {{ output }} {{ vectors | join(" ") }}
.endc
.end
