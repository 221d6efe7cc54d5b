* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
.param vdd={{ vdd }}

* SUPPLIES AND INPUTS
VDD vdd 0 {vdd}
VSS vss 0 0
{% for name in inputs %}
V{{ name }} {{ name }} 0 0
{% endfor %}

X0 {{ ports | join(' ') }} {{ cell }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for vector in vectors %}
{% for name, value in vector.levels.items() %}
alter V{{ name }} dc={{ value }}
{% endfor %}
op
wrdata {{ vector.file }} i(VDD) {% for name in inputs %}i(V{{ name }}) {% endfor %}{% for output in outputs %}v({{ output }}) {% endfor %}{% for node in nodes %}v({{ node }}) {% endfor %}

{% endfor %}
quit
.endc
.end
