* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
.option klu pivrel=1e-1 noopiter

* SUPPLIES
VDD vdd_i 0 DC {{ vdd }} AC 1
VSS vss_i 0 0

* START PIN
* The source hangs from vss_i as in the path deck. Held high, it carries AC 1 as well, so that the pin moves with
* VDD.
VIN {{ start }} vss_i DC {{ level }} AC {{ ac }}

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
ac dec {{ points }} {{ first }} {{ last }}
wrdata {{ file }} real(i(VDD)) imag(i(VDD)) real(i(VSS)) imag(i(VSS)) real(i(VIN)) imag(i(VIN))
quit
.endc
.end
