* Settled-state search on a resistor and a diode
* A unity buffer copies the integrator node onto 1 kohm in series with a diode, and the search
* looks for the node voltage that puts the target current through them.
.param servo_ic={{ guess }}
cint int 0 100p
ebuffer drive 0 int 0 1
rsense drive mid 1k
ddiode mid 0 hand
.model hand d is=1e-14 n=1
vtarget target 0 dc {{ target_v }}
{%- if leak %}
* a leak that the integrator cannot hold against
ileak int 0 dc {{ leak }}
{%- endif %}
.ic v(int)={servo_ic}
.options temp=27 tnom=27
.control
set num_threads=1
{{ search }}
.endc
.end
