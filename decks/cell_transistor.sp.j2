* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
* Pivot threshold and noopiter as in the path decks, whose held inputs leave the same nodes floating.
.option klu method=gear reltol=1e-4 pivrel=1e-1 noopiter

* SUPPLIES
{% for line in network %}
{{ line }}
{% endfor %}

* INPUT
* The unit ramp is scaled by the local supply and the input hangs from vss_i, so that its charge returns through
* the package pins as the macro source's current does.
VRAMP ramp 0 PWL({{ ramp }})
BIN {{ input }} vss_i V=v(ramp)*(v(vdd_i)-v(vss_i))

X1 {{ nodes | join(' ') }} {{ cell }}

{% if cp %}
* SPLIT LOAD
CP {{ output }} vdd_i {{ cp }}
CN {{ output }} vss_i {{ cn }}

{% endif %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ file }} v(vdd_i) v(vss_i) i(VDD) i(VSS) v({{ output }}) v({{ input }})
rusage traniter
quit
.endc
.end
