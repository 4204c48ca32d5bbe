{% macro supplies(iref) %}
vdd vdd 0 {vdd}
iref iref 0 {{ iref | number }}
{% endmacro %}

{% macro vstart_source(bench) %}
* vstart through its source resistance; vstart_source is the unloaded level
rvstart vstart vstart_source {{ bench.vstart_ohm | number }}
vvstart vstart_source 0 {{ bench.vstart | number }}
{% endmacro %}

{% macro rst_cycles(bench, cycles) %}
* rst asserted at the start, then {{ cycles }} conversion(s) of a whole window, each after its reset
vrst rst 0 pwl(0 {vdd}{% for time, level in bench.rst_points(cycles) %} {{ time | number }} {{ level }}{% endfor %})
{% endmacro %}

{% macro load(bench, levels) %}
{{ stages(bench) }}
{% for level in levels %}
vlevel{{ loop.index }} level{{ loop.index }} 0 dc {{ level | number }}
{% endfor %}
{% endmacro %}

{% macro stages(bench) %}
* comparator stand-ins on a supply of their own, tails biased from diodes of the tail size
vload load_vdd 0 {vdd}
ibiasn load_vdd biasn {{ bench.tail_current | number }}
xbiasn biasn biasn 0 0 sg13_lv_nmos w={{ bench.tail_n[0] | number }}u l={{ bench.tail_n[1] | number }}u ng=1
ibiasp biasp 0 {{ bench.tail_current | number }}
xbiasp biasp biasp load_vdd load_vdd sg13_lv_pmos w={{ bench.tail_p[0] | number }}u l={{ bench.tail_p[1] | number }}u ng=1
{% for stage in range(1, bench.inputs.channels + 1) %}
xload{{ stage }} load_vdd 0 ramp level{{ stage }} biasn biasp {{ bench.stage_name }}
{% endfor %}

{{ bench.stage_netlist }}
{% endmacro %}
