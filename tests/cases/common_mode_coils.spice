* Centre-tapped coils with ideal elements for the common-mode study

* two coupled halves from la and lb to an inner node, and the tap lead to lc
.subckt inductor3 la lc lb sub lhalf=200p k=0.4
l_first la inner {lhalf}
l_second inner lb {lhalf}
k_halves l_first l_second {k}
r_lead inner lc 0.5
.ends inductor3

* area capacitance only, 1.5 fF/um2
.subckt cap_cmim plus minus w=10u l=10u
c_plate plus minus {1.5e-3*w*l}
.ends cap_cmim

* tank: 60 pH of common mode, 20 pF at the tap, 100 fF at each end
.subckt tank_case vss
xl_case end_a case_tap end_b vss inductor3 lhalf=200p k=0.4
xc_case_tap case_tap vss cap_cmim w=115.470054u l=115.470054u
xc_end_a end_a vss cap_cmim w=8.164966u l=8.164966u
xc_end_b end_b vss cap_cmim w=8.164966u l=8.164966u
.ends tank_case

* trap: 90 pH of common mode and 2.7 pF at the tap
.subckt trap_case vss
xl_notch base_a notch_tap base_b vss inductor3 lhalf=600p k=0.7
xc_notch notch_tap vss cap_cmim w=42.426407u l=42.426407u
.ends trap_case

* two equal returns: 60 pH of common mode, 10 pF at the tap twice, 100 fF at each end
.subckt twin_case vss
xl_twin end_a twin_tap end_b vss inductor3 lhalf=200p k=0.4
xc_twin_tap twin_tap vss cap_cmim w=81.649658u l=81.649658u
xc_twin_spare twin_tap vss cap_cmim w=81.649658u l=81.649658u
xc_end_a end_a vss cap_cmim w=8.164966u l=8.164966u
xc_end_b end_b vss cap_cmim w=8.164966u l=8.164966u
.ends twin_case

* every return: cmim and resistor groups to vss and vcc, and parts on the tap that get no route
.subckt paths_case vcc vss
xl_probe probe_a probe_tap probe_b vss inductor3
xc_probe_tap probe_tap vss cap_cmim w=66.615u l=66.615u
xc_spill_0 probe_tap vss cap_cmim w=20u l=20u
xc_spill_1 vss probe_tap cap_cmim w=20u l=20u
xc_spill probe_tap vss cap_cmim w=20u l=20u
xc_spill0 probe_tap vss cap_cmim w=20u l=20u
xr_feed_0 vcc probe_tap vss rppd w=5u l=0.5u
xr_feed_1 probe_tap vcc vss rppd w=5u l=0.5u
xr_bleed probe_tap vss vss rppd w=1u l=10u
xl_shunt probe_b probe_tap vss inductor2 w=6u s=2.1u d=87.7u nr_r=2
x_sense vcc vss probe_tap sense_amplifier
xc_link probe_tap probe_b cap_cmim w=6u l=6u
xr_link probe_tap probe_b vss rppd w=1u l=2u
xr_supply vccx probe_tap vss rppd w=1u l=2u
xc_other_0 probe_a vss cap_cmim w=20u l=20u
xr_other vcc probe_b vss rppd w=5u l=0.5u
.ends paths_case

* placement: two decoupling squares, a spare cmim on the tap and two look-alikes elsewhere
.subckt placement_case vss
xl_probe probe_a probe_tap probe_b vss inductor3
xc_probe_tap_0 probe_tap vss cap_cmim w=66.615u l=66.615u
xc_probe_tap_1 vss probe_tap cap_cmim w=66.615u l=66.615u
xc_probe_spare probe_tap vss cap_cmim w=20u l=20u
xc_probe probe_a probe_b cap_cmim w=6u l=6u
xc_probe_tap_2 probe_tap probe_a cap_cmim w=6u l=6u
xr_probe_feed supply probe_tap vss rppd w=5u l=0.5u
.ends placement_case
