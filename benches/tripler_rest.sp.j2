* Tripler class-C servo at its own rest, no drive
.include {{ header }}
.include {{ netlist }}

* supplies and ground through the package, {{ "%g" % (package_h * 1e9) }} nH a pad
vvcc vcc_pad 0 dc {{ vcc }}
lvcc vcc_pad vcc {{ package_h }}
vvdd vdd_pad 0 dc {{ vdd }}
lvdd vdd_pad vdd {{ package_h }}
vvss vss_pad 0 dc 0
lvss vss_pad vss {{ package_h }}

* bias code {{ code }} from the sensor logic on vdd
{%- for bit in bits %}
ebit{{ 4 - loop.index0 }} bias_code{{ 4 - loop.index0 }} vss vdd vss {{ bit }}
{%- endfor %}

* no drive: both ports returned to the on-chip vss through 50 ohm
rsource rf_in vss 50
rload rf_out vss 50

xdut rf_in rf_out bias_code4 bias_code3 bias_code2 bias_code1 bias_code0 vcc vdd vss tripler

* The loop is opened at the sense node as in the loop bench: the integrator is held through an
* inductor and the sense node sits a swept voltage {{ direction }} the target's. Where the
* integrator takes no current, the closed loop rests.
vhold hold vss dc {{ hold }}
lhold hold xdut.x_bias.servo_int 1e9
btarget target_copy vss v = v(xdut.servo_target)
{%- if direction == "above" %}
vsweep xdut.generator_tap target_copy dc 0
{%- else %}
vsweep target_copy xdut.generator_tap dc 0
{%- endif %}

* The class-C bases are held at the held integrator's voltage through 1 GH inductors, so that the
* class-C pair, which the opened loop leaves out, sits at its quiescent bias whatever the buffer
* does: operating points failed in a class-C npn13G2 for some mismatch samples at fast with the
* bases free, and with them at vss. This copy keeps the start-up kick working. The reference also
* starts from its running gate voltage and the pre-amplifier's outputs from their balanced level,
* as in the transients; no rest deck has been run with the kick working and without these.
vbase_hold base_hold vss dc {{ hold }}
lbase_hold_a base_hold xdut.base_a 1e9
lbase_hold_b base_hold xdut.base_b 1e9
.nodeset v(xdut.x_bias.pgate)={{ pgate }} v(xdut.x_bias.pre_a)={{ pre }} v(xdut.x_bias.pre_b)={{ pre }}

* The sweep runs outwards from the target's voltage, one deck each way: started from an offset of
* 60 mV either way, it failed at its first or second point in a class-C npn13G2 for 1 or 2 of 40
* samples at fast. The bench runs a deck that fails again with the options of its next attempt.
.options rshunt=1e12{{ options }}
.control
set num_threads=1
dc vsweep 0 {{ reach }} {{ step }}
let drop = v(vcc) - v(xdut.servo_target)
let current = i(vhold)
set wr_vecnames
set wr_singlescale
set numdgt=15
wrdata {{ output }} current drop
.endc
.end
