* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
.option klu method=gear reltol=1e-4

* SUPPLIES
{% if variant == "ideal" %}
VDD vdd_i 0 {{ vdd }}
VSS vss_i 0 0
{% endif %}

* START PIN
* The ramp returns to the local ground, as a driver on the same supply would.
VIN {{ start }} vss_i PWL({{ ramp }})

* CELLS
{% for name, cell, nets in instances %}
X{{ name }} {{ nets | join(' ') }} {{ cell }}
{% endfor %}

* PORT LOADS
{% for port, net, cp, cn in loads %}
CP{{ loop.index }} {{ net }} vdd_i {{ '%.6e' % cp }}
CN{{ loop.index }} {{ net }} vss_i {{ '%.6e' % cn }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ file }}{% for net in probes %} v({{ net }}){% endfor %} i(VDD) i(VSS)
rusage traniter
quit
.endc
.end
