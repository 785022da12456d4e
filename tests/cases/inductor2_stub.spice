* Stand-in for the project's inductor2 in balun tests: a lossless coil of 3 pH per um of d
* per turn squared, with 20 fF from each terminal to sub
.subckt inductor2 la lb sub w=2u s=2.1u d=25.84u nr_r=1
lcoil la lb {nr_r*nr_r*d*3e-6}
c_a la sub 20f
c_b lb sub 20f
.ends inductor2
