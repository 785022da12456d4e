* HBT pair offset at equal collector currents
{%- for line in header %}
{{ line }}
{%- endfor %}

.param icollector={{ current }} vcollector=0.9

xdut c_a b_a 0 c_b b_b 0 0 {{ cell }}

* force each collector current
isource_a 0 drive_a {icollector}
vsense_a drive_a c_a 0
isource_b 0 drive_b {icollector}
vsense_b drive_b c_b 0

* servo each base to hold its collector at vcollector
* The drive is bounded by tanh because an unbounded servo starts the operating
* point far outside the HBT model's range and fails on some mismatch samples.
vreference reference 0 {vcollector}
bservo_a b_a 0 v = 0.7 + 0.3*tanh(100*(v(c_a)-v(reference)))
bservo_b b_b 0 v = 0.7 + 0.3*tanh(100*(v(c_b)-v(reference)))

.control
set num_threads=1
op
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata pair.dat v(b_a) v(b_b) i(vsense_a) i(vsense_b) v(c_a) v(c_b) v(reference)
.endc
.end
