* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}

* SUPPLIES AND INPUTS
VDD vdd 0 {{ vdd }}
VSS vss 0 0
{% for name in inputs %}
V{{ name }} {{ name }} 0 0
{% endfor %}

X0 {{ ports | join(' ') }} {{ cell }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for sweep in sweeps %}
{% for name, value in sweep.levels.items() %}
alter V{{ name }} dc={{ value }}
{% endfor %}
dc V{{ sweep.pin }} 0 {{ vdd }} {{ step }}
wrdata {{ sweep.file }} v({{ sweep.output }})
{% endfor %}
quit
.endc
.end
