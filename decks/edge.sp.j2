* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
.option method=gear
.param vdd={{ vdd }} alpha={{ alpha }} ramp=1e-10 cl=0
.param {% for name in inputs %}from_{{ name }}=0 to_{{ name }}=0 {% endfor %}

* SUPPLIES AND STIMULUS
VDD vdd 0 {vdd}
VSS vss 0 0
{% for name in inputs %}
V{{ name }} {{ name }} 0 PWL(0 {from_{{ name }}} {{ start }} {from_{{ name }}} '{{ start }}+ramp' {to_{{ name }}})
{% endfor %}

* CELL AND SPLIT LOAD
X0 {{ ports | join(' ') }} {{ cell }}
{% for output in outputs %}
CP{{ output }} {{ output }} vdd {alpha*cl}
CN{{ output }} {{ output }} vss {(1-alpha)*cl}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for point in points %}
alterparam ramp={{ point.ramp }}
alterparam cl={{ point.load }}
{% for name, (low, high) in point.levels.items() %}
alterparam from_{{ name }}={{ low }}
alterparam to_{{ name }}={{ high }}
{% endfor %}
reset
tran {{ point.tstep }} {{ point.tstop }}
wrdata {{ point.file }} v({{ point.pin }}) {% for output in outputs %}v({{ output }}) {% endfor %}i(VDD) i(V{{ point.pin }})
{% endfor %}
quit
.endc
.end
