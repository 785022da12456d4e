* Stand-in for the tripler with known harmonics, for the bench tests
* The output current is k2 v^2 + k3 v^3 + k4 v^4 of the rf_in voltage, scaled by the supplies.
.subckt standin_pair c b e
xq c b e e npn13G2 Nx=2
.ends standin_pair

.subckt tripler rf_in rf_out bias_code4 bias_code3 bias_code2 bias_code1 bias_code0 vcc vdd vss
rin rf_in vss 100
rout rf_out vss 100
ea base_a vss rf_in vss 1
eb base_b vss rf_in vss -0.8912509381337456
bout rf_out vss i = (0.002*v(rf_in)*v(rf_in) + 0.05*v(rf_in)*v(rf_in)*v(rf_in) + 0.004*v(rf_in)*v(rf_in)*v(rf_in)*v(rf_in))*(1 + 2*(v(vcc,vss) - 1.5) + 3*(v(vdd,vss) - 1.2))
rvcc vcc vss 150
rvdd vdd vss 1200
rtap vcc generator_tap 10
rtap_load generator_tap vss 1k
cdecouple vcc vss 100p
x_generator vcc vss vss standin_pair
.ends tripler
