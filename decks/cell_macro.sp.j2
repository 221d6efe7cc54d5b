* halo-rail {{ title }}
.option method=gear reltol=1e-4

* SUPPLIES
{% for line in network %}
{{ line }}
{% endfor %}

* SUPPLY CURRENT
* Ipower in amperes as a voltage on its own node, drawn from vdd_i into vss_i. Its t = 0 lies on the threshold
* crossing of the transistor deck's ramp, which this deck leaves out: the ramp's corners fall within a
* femtosecond of waveform samples, and the two breakpoints so close stop the run with a timestep too small.
VIPOWER ipower 0 PWL(
{% for line in current %}
+ {{ line }}
{% endfor %}
+ )
BIPOWER vdd_i vss_i I={{ expression }}
{% if branches %}

* RAIL ELEMENT
{% for r, c in branches %}
RE{{ loop.index }} vdd_i e{{ loop.index }} {{ r }}
CE{{ loop.index }} e{{ loop.index }} vss_i {{ c }}
{% endfor %}
{% endif %}
{% if port %}

* PORT LOAD
RPORT vdd_i port {{ port[0] }}
CPORT port vss_i {{ port[1] }}
{% endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ file }} v(vdd_i) v(vss_i) i(VDD) i(VSS) v(ipower)
rusage traniter
quit
.endc
.end
