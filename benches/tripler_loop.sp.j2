* Tripler class-C servo, loop opened at the sense node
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

* The integrator is held at its settled voltage through an inductor that is open at every
* analysed frequency, and the sense node is driven at the target's voltage plus the AC stimulus,
* so the class-C stage's own path from its bias to the sense node is cut.
vhold hold vss dc {{ hold }}
lhold hold xdut.x_bias.servo_int 1e9
btarget target_copy vss v = v(xdut.servo_target)
vinject xdut.generator_tap target_copy dc 0 ac 1

* The whole netlist's operating point at tt failed to converge under KLU once the output tap
* got its feed resistor, and converges with the default sparse solver, so KLU is left out here.
.options rshunt=1e12
.control
set num_threads=1
ac dec {{ points }} {{ start }} {{ stop }}
let gain = v(xdut.class_c_bias)
set wr_vecnames
set wr_singlescale
set numdgt=15
wrdata {{ output }} real(gain) imag(gain)
.endc
.end
