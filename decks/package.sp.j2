* halo-rail package network bench
.option method=gear reltol=1e-4

* SUPPLIES
{% for line in supplies %}
{{ line }}
{% endfor %}

* TRIANGLE
* Drawn from vdd_i and returned into vss_i, as a switching cell draws it.
ITRI vdd_i vss_i PWL({{ triangle }})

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
