* Stand-in for the tripler with known harmonics, for the bench tests
* The output current is k2 v^2 + k3 v^3 + k4 v^4 of the rf_in voltage, scaled by the supplies.
.subckt standin_pair c b e
xq c b e e npn13G2 Nx=2
.ends standin_pair

.subckt standin_bias class_c_bias vcc vss sense target
cint servo_int vss 30p
eclass class_c_drive vss servo_int vss 1
rclass class_c_drive class_c_bias 1
rpre_a vcc pre_a 10meg
rpre_b vcc pre_b 10meg
* error amplifier: 1 uS from the sense node's rise above the target, less an offset of 0.3 mV,
* charges the integrator, so the servo rests with the sense node 0.3 mV above the target
berror vss servo_int i = 1u*(v(sense, target) - 0.3m)
* the reference's gate, which the rest bench starts at its running voltage
rpgate pgate vss 1meg
.ends standin_bias

.subckt tripler rf_in rf_out bias_code4 bias_code3 bias_code2 bias_code1 bias_code0 vcc vdd vss
rin rf_in vss 100
rout rf_out vss 100
* the bench starts the bases at the servo's voltage, so each copy drives them through 1 Mohm that nothing loads
ea drive_a vss rf_in vss 1
eb drive_b vss rf_in vss -0.8912509381337456
rbase_a drive_a base_a 1meg
rbase_b drive_b base_b 1meg
bout rf_out vss i = (0.002*v(rf_in)*v(rf_in) + 0.05*v(rf_in)*v(rf_in)*v(rf_in) + 0.004*v(rf_in)*v(rf_in)*v(rf_in)*v(rf_in))*(1 + 2*(v(vcc,vss) - 1.5) + 3*(v(vdd,vss) - 1.2))
rvcc vcc vss 150
rvdd vdd vss 1200
rtap vcc generator_tap 10
bgenerator generator_tap vss i = 3m*exp((v(class_c_bias, vss) - 0.5)/0.05)
rtarget vcc servo_target 560
itarget servo_target vss dc 53.571428571428571u
x_bias class_c_bias vcc vss generator_tap servo_target standin_bias
cdecouple vcc vss 100p
* a snubber, as on the tripler, damps the package resonance that the benches' start excites
rsnubber vcc snubber 2.2
csnubber snubber vss 200p
* amplifier bases, which the benches save for the gain budget
ramp_base_a amp_base_a vss 1k
ramp_base_b amp_base_b vss 1k
x_generator vcc vss vss standin_pair
.ends tripler
