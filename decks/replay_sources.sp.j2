* halo-rail {{ title }}
.option method=gear reltol=1e-4

* SUPPLIES
{% for line in supplies %}
{{ line }}
{% endfor %}

* SOURCES
* The metered current of each instance in amperes as a voltage on its own node, drawn from vdd_i into vss_i.
{% for name, current, expression in sources %}
VI{{ name }} i_{{ name }} 0 PWL(
{% for line in current %}
+ {{ line }}
{% endfor %}
+ )
BI{{ name }} vdd_i vss_i I={{ expression }}
{% endfor %}
{% if branches %}

* RAIL ELEMENTS
{% for name, r, c in branches %}
RE{{ name }} vdd_i e_{{ name }} {{ r }}
CE{{ name }} e_{{ name }} vss_i {{ c }}
{% endfor %}
{% endif %}
{% if ports %}

* PORT BRANCHES
{% for name, r, c in ports %}
RP{{ name }} vdd_i p_{{ name }} {{ r }}
CP{{ name }} p_{{ name }} vss_i {{ c }}
{% endfor %}
{% endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ file }} v(vdd_i) v(vss_i) i(VDD) i(VSS)
rusage traniter
quit
.endc
.end
