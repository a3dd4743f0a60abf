{#- ---------------------------------------------------------------------------
    tia_sky130.spice.j2: SKY130 TIA core and its offset hold
    ---------------------------------------------------------------------------
    Sizes come from designs/sky130/tia.json only. The kit sets scale=1e-6, so w and l are
    written in plain micrometres. junctions() writes ad, as, pd, ps, nrd and nrs (saunter's
    netlist.py), which the kit's MOS subcircuits would leave at zero. A resistor with
    "parallel": N is N equal bars, xNAME, xNAME_2 and so on. -#}
{%- set d = devices -%}
{%- macro mos(name, drain, gate, source, bulk, model) -%}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ "%.3f"|format(d[name].w_um) }} l={{ "%.3f"|format(d[name].l_um) }} nf={{ d[name].ng }} {{ junctions(d[name].w_um, d[name].ng) }} sa=0 sb=0 sd=0
{%- endmacro -%}
{%- macro res(name, a, b) -%}
{%- for bar in range(d[name].parallel|default(1)) %}
{%- if not loop.first %}
{% endif -%}
x{{ name }}{{ "_%d"|format(bar + 1) if bar else "" }} {{ a }} {{ b }} VSS sky130_fd_pr__res_high_po w={{ "%.3f"|format(d[name].w_um) }} l={{ "%.3f"|format(d[name].l_um) }}
{%- endfor %}
{%- endmacro -%}
{%- set n = "sky130_fd_pr__nfet_01v8" -%}
{%- set p = "sky130_fd_pr__pfet_01v8" %}
.subckt {{ cell }} IN OUT REF EN FS G2EN VDD VSS
* EN inverter
{{ mos("minv_p", "enb", "EN", "VDD", "VDD", p) }}
{{ mos("minv_n", "enb", "EN", "VSS", "VSS", n) }}
* EN header and load RL
{{ mos("mhdr", "hd", "enb", "VDD", "VDD", p) }}
{{ res("rl", "hd", "OUT") }}
* input device M1 and the split feedback resistor
{{ mos("m1", "OUT", "IN", "VSS", "VSS", n) }}
{{ res("rf1", "IN", "MID") }}
{{ res("rf2", "MID", "OUT") }}
* gm2 cell: pair senses OUT - MID, mirror returns the difference into OUT
{{ mos("m2a", "a", "OUT", "tail", "VSS", n) }}
{{ mos("m2b", "OUT", "MID", "tail", "VSS", n) }}
{{ mos("mp1", "a", "a", "VDD", "VDD", p) }}
{{ mos("mp2", "OUT", "a", "VDD", "VDD", p) }}
* EN low holds the mirror node a at VDD, so that mp2 and m2a cannot latch on
{{ mos("mpu", "a", "EN", "VDD", "VDD", p) }}
{%- if "mbias" in d %}
* saturated tail: mtail mirrors mbias, whose current rb sets from hd. G2EN low opens mg2sw and
* the diode pulls nb down to its leakage level, which turns mtail off.
{{ mos("minvg2_p", "g2enb", "G2EN", "VDD", "VDD", p) }}
{{ mos("minvg2_n", "g2enb", "G2EN", "VSS", "VSS", n) }}
{{ mos("mg2sw", "rbt", "g2enb", "hd", "VDD", p) }}
{{ res("rb", "rbt", "nb") }}
{{ mos("mbias", "nb", "nb", "VSS", "VSS", n) }}
{{ mos("mtail", "tail", "nb", "VSS", "VSS", n) }}
{%- else %}
* resistive tail: G2EN switch in deep triode
{{ mos("mtail", "tail", "G2EN", "VSS", "VSS", n) }}
{%- endif %}
{%- if d.mrhold.kind == "nmos" %}
* offset hold: REF follows OUT through mrhold (long NMOS, gate at VDD) onto the MOS capacitor mchold.
* A PMOS with its gate at VSS, as on SG13G2, sits below threshold at OUT near 0.9 V (15 Mohm to 6 Gohm).
{{ mos("mrhold", "OUT", "VDD", "REF", "VSS", n) }}
{%- else %}
* offset hold: REF follows OUT through mrhold (long PMOS, gate at VSS) onto the MOS capacitor mchold
{{ mos("mrhold", "OUT", "VSS", "REF", "VDD", p) }}
{%- endif %}
{{ mos("mchold", "VSS", "REF", "VSS", "VSS", n) }}
* FS high closes the transmission gate across mrhold for the fast-settle window. mfs_p sits in
* its own n-well tied to OUT: with the well at VDD, body effect leaves both halves below
* threshold at OUT near 0.94 V (ss, -40 C, 1.62 V), and REF stalls 150 mV short of OUT.
{{ mos("minvfs_p", "fsb", "FS", "VDD", "VDD", p) }}
{{ mos("minvfs_n", "fsb", "FS", "VSS", "VSS", n) }}
{{ mos("mfs_n", "OUT", "FS", "REF", "VSS", n) }}
{{ mos("mfs_p", "OUT", "fsb", "REF", "OUT", p) }}
.ends {{ cell }}
