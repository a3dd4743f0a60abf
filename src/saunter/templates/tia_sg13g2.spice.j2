{#- Schematic of the SG13G2 TIA core and its offset hold. Sizes come from designs/sg13g2/tia.json only. -#}
{%- set d = devices -%}
{%- macro mos(name, drain, gate, source, bulk, model) -%}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ "%.3f"|format(d[name].w_um) }}u l={{ "%.3f"|format(d[name].l_um) }}u ng={{ d[name].ng }}
{%- endmacro -%}
{%- macro res(name, a, b) -%}
x{{ name }} {{ a }} {{ b }} VSS rppd w={{ "%.3f"|format(d[name].w_um) }}u l={{ "%.3f"|format(d[name].l_um) }}u b=0 m=1
{%- endmacro %}
.subckt {{ cell }} IN OUT REF EN FS G2EN VDD VSS
* EN inverter: the header wants an active-low gate
{{ mos("minv_p", "enb", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("minv_n", "enb", "EN", "VSS", "VSS", "sg13_lv_nmos") }}
* EN header and load RL: EN low cuts M1's branch
{{ mos("mhdr", "hd", "enb", "VDD", "VDD", "sg13_lv_pmos") }}
{{ res("rl", "hd", "OUT") }}
* input device M1 and the split feedback resistor
{{ mos("m1", "OUT", "IN", "VSS", "VSS", "sg13_lv_nmos") }}
{{ res("rf1", "IN", "MID") }}
{{ res("rf2", "MID", "OUT") }}
* gm2 cell: pair senses OUT - MID, mirror returns the difference into OUT
{{ mos("m2a", "a", "OUT", "tail", "VSS", "sg13_lv_nmos") }}
{{ mos("m2b", "OUT", "MID", "tail", "VSS", "sg13_lv_nmos") }}
{{ mos("mp1", "a", "a", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("mp2", "OUT", "a", "VDD", "VDD", "sg13_lv_pmos") }}
* EN low holds the mirror off: with node a left floating, mp2 and m2a latch on and draw up to 48 uA
{{ mos("mpu", "a", "EN", "VDD", "VDD", "sg13_lv_pmos") }}
{%- if "rt" in d %}
* tail resistor rt and the G2EN switch: the pair's current is about (VGS1 - VGS2) / rt
{{ res("rt", "tail", "tsw") }}
{{ mos("mtail", "tsw", "G2EN", "VSS", "VSS", "sg13_lv_nmos") }}
{%- else %}
* resistive tail: G2EN switch in deep triode
{{ mos("mtail", "tail", "G2EN", "VSS", "VSS", "sg13_lv_nmos") }}
{%- endif %}
* offset hold: REF follows OUT through mrhold (long PMOS, gate at VSS) onto the MOS capacitor mchold
{{ mos("mrhold", "OUT", "VSS", "REF", "VDD", "sg13_lv_pmos") }}
{{ mos("mchold", "VSS", "REF", "VSS", "VSS", "sg13_lv_nmos") }}
* FS high closes the transmission gate across mrhold for the fast-settle window; OUT is the shared drain
{{ mos("minvfs_p", "fsb", "FS", "VDD", "VDD", "sg13_lv_pmos") }}
{{ mos("minvfs_n", "fsb", "FS", "VSS", "VSS", "sg13_lv_nmos") }}
{{ mos("mfs_n", "OUT", "FS", "REF", "VSS", "sg13_lv_nmos") }}
{{ mos("mfs_p", "OUT", "fsb", "REF", "VDD", "sg13_lv_pmos") }}
.ends {{ cell }}
