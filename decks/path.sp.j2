* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
* Pivot threshold raised from 1e-3 to 1e-1. Held inputs can leave nodes floating (N3 to N4 of sg13g2_xor2_1 with
* both inputs low), and with the default KLU fails every stepping method on the operating point; with 1e-2 the
* package decks of some paths still report a singular matrix during gmin stepping. The plain Newton pass is
* skipped for gmin stepping (noopiter), because it fails on the same nodes.
.option klu method=gear reltol=1e-4 pivrel=1e-1 noopiter

* SUPPLIES
{% for line in supplies %}
{{ line }}
{% endfor %}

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
wrdata {{ file }}{% for net in probes %} v({{ net }}){% endfor %} v(vdd_i) v(vss_i) i(VDD) i(VSS)
rusage traniter
quit
.endc
.end
