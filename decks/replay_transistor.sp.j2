* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
* Pivot threshold and noopiter as in the path decks, whose held inputs leave the same nodes floating.
.option klu method=gear reltol=1e-4 pivrel=1e-1 noopiter

* SUPPLIES
{% for line in supplies %}
{{ line }}
{% endfor %}

* START PIN
VIN {{ start }} vss_i PWL({{ ramp }})

* METERS
{% for meter, node in meters %}
{{ meter }} vdd_i {{ node }} 0
{% endfor %}

* CELLS
{% for name, cell, nets in instances %}
X{{ name }} {{ nets | join(' ') }} {{ cell }}
{% endfor %}
{% if loads %}

* PORT LOADS
* Cp returns to vdd_i through its own meter, so that its current can be booked to the driver.
{% for net, cp, cn, node in loads %}
CP{{ loop.index }} {{ net }} {{ node }} {{ '%.6e' % cp }}
CN{{ loop.index }} {{ net }} vss_i {{ '%.6e' % cn }}
{% endfor %}
{% endif %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ file }} v(vdd_i) v(vss_i) i(VDD) i(VSS){% for meter, _ in meters %} i({{ meter }}){% endfor %}{% for net in probes %} v({{ net }}){% endfor %}

rusage traniter
quit
.endc
.end
