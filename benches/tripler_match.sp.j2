* Tripler output match at the quiescent point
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

* output as port 1 and input as port 2, both returned to the on-chip vss
vport_out rf_out vss dc 0 ac 1 portnum 1 z0 50
vport_in rf_in vss dc 0 ac 0 portnum 2 z0 50

xdut rf_in rf_out bias_code4 bias_code3 bias_code2 bias_code1 bias_code0 vcc vdd vss tripler

* The reference starts from its running gate voltage: the simulated copy's start-up kick is off,
* and without the node set the operating point failed at tt.
.nodeset v(xdut.x_bias.pgate)={{ pgate }}

.control
set num_threads=1
* KLU cut the harmonics run by a sixth and gave the same harmonics to 1e-5 dB at tt
option klu
sp lin {{ points }} {{ start }} {{ stop }}
set wr_vecnames
set wr_singlescale
set numdgt=15
wrdata {{ output }} real(s_1_1) imag(s_1_1)
.endc
.end
