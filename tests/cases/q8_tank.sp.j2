* Ideal Q 8 tank at 24 GHz driven by 8 GHz current pulses

ipulse 0 tank PULSE(0 {{ peak }} 0 {{ edge }} {{ edge }} {{ width }} {{ period }})
rtank tank 0 {{ resistance }}
ltank tank 0 {{ inductance }}
ctank tank 0 {{ capacitance }}

.options method=trap

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
linearize
set wr_vecnames
set wr_singlescale
{%- if digits %}
set numdgt={{ digits }}
{%- endif %}
wrdata tank.dat v(tank)
.endc
.end
