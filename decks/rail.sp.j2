* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
.option klu pivrel=1e-1 noopiter

* SUPPLIES
VDD vdd_i 0 DC {{ vdd }} AC {{ supply_ac }}
VSS vss_i 0 0

* INPUTS
* Each input sits on its own source at the level of the vector, and moves with VDD where it is high.
{% for pin, node, level, ac in inputs %}
VIN{{ pin }} {{ node }} 0 DC {{ level }} AC {{ ac }}
{% endfor %}

* OUTPUT
IOUT 0 {{ output }} DC 0 AC {{ output_ac }}

X1 {{ nodes | join(' ') }} {{ cell }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {{ points }} {{ start }} {{ stop }}
wrdata {{ file }} real(i(VDD)) imag(i(VDD)) real(i(VSS)) imag(i(VSS)){% for pin, node, level, ac in inputs %} real(i(VIN{{ pin }})) imag(i(VIN{{ pin }})){% endfor %} real(v({{ output }})) imag(v({{ output }}))
quit
.endc
.end
