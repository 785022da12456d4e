* MOS mirror ratio at equal drain voltage
{%- for line in header %}
{{ line }}
{%- endfor %}

.param iref={{ current }} vshift={{ shift }}

vsupply vdd 0 {vdd}
vshift shift 0 {vshift}
{% for mirror in mirrors %}
* {{ mirror.name }}: {{ mirror.type }} 1:{{ mirror.ratio }}
{%- set key = mirror.key %}
{%- if mirror.type == "nmos" %}
xdut_{{ key }} ref_{{ key }} out_{{ key }} 0 {{ mirror.name }}
iref_{{ key }} vdd feed_{{ key }} {iref}
vsense_ref_{{ key }} feed_{{ key }} ref_{{ key }} 0
eout_{{ key }} hold_{{ key }} shift ref_{{ key }} 0 1
vsense_out_{{ key }} hold_{{ key }} out_{{ key }} 0
{%- else %}
xdut_{{ key }} ref_{{ key }} out_{{ key }} vdd {{ mirror.name }}
vsense_ref_{{ key }} ref_{{ key }} feed_{{ key }} 0
iref_{{ key }} feed_{{ key }} 0 {iref}
eout_{{ key }} hold_{{ key }} shift ref_{{ key }} 0 1
vsense_out_{{ key }} out_{{ key }} hold_{{ key }} 0
{%- endif %}
{% endfor %}
.control
set num_threads=1
op
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata mirror.dat
{%- for mirror in mirrors %} i(vsense_ref_{{ mirror.key }}) i(vsense_out_{{ mirror.key }}) v(ref_{{ mirror.key }}) v(out_{{ mirror.key }})
{%- endfor %}
.endc
.end
