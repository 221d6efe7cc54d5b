* halo-rail {{ title }}
{{ models }}
.temp {{ temp }}
.option klu method=gear reltol=1e-4

* SUPPLIES AND STIMULUS
VDD vdd 0 {{ vdd }}
VSS vss 0 0
{% for name in inputs %}
V{{ name }} {{ name }} 0 PWL(0 0 {{ start }} 0 {{ 2 * start }} 0)
{% endfor %}

* CELL AND SPLIT LOAD
* Each half of the load returns to its rail through a 0 V meter, so that its charge is taken on the same
* samples as the supply current and the integration error of a large load current cancels in the energy.
X0 {{ ports | join(' ') }} {{ cell }}
{% for output in outputs %}
CP{{ output }} {{ output }} lp{{ output }} 1e-18
VLP{{ output }} vdd lp{{ output }} 0
CN{{ output }} {{ output }} ln{{ output }} 1e-18
VLN{{ output }} vss ln{{ output }} 0
{% endfor %}

* TIME STEP
* The tran step limit is lifted, so these idle sources set the step with their breakpoints: one every
* lead seconds over the start of a slow ramp while the output is still, one every dense seconds over the
* rest of the ramp and the output edge, one every fine seconds over a window that a rerun places on a fast
* output edge, then a geometric series to the end of the run. Each point alters them rather than
* reloading the deck, which would cost about 20 ms a point.
VLEAD lead 0 PULSE(0 0 {{ start }} 1e-12 1e-12 1e-12 3e-12 1)
RLEAD lead 0 1k
VDENSE dense 0 PULSE(0 0 {{ start }} 1e-12 1e-12 1e-12 3e-12 1)
RDENSE dense 0 1k
VFINE fine 0 PULSE(0 0 {{ start }} 1e-12 1e-12 1e-12 3e-12 1)
RFINE fine 0 1k
VTAIL tail 0 PWL(0 0 {{ 2 * start }} 0)
RTAIL tail 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Sixteen digits, so that a sample a hair short of an input corner is told from one on it
set numdgt=15
{% for point in points %}
{% for output in outputs %}
alter CP{{ output }} = {{ point.cp }}
alter CN{{ output }} = {{ point.cn }}
{% endfor %}
{% for name, values in point.pwl.items() %}
alter @V{{ name }}[pwl] = [ {{ values }} ]
{% endfor %}
alter @VLEAD[pulse] = [ 0 0 {{ point.start }} {{ point.lead }} {{ point.lead }} {{ point.lead }} {{ point.lead_period }} {{ point.lead_count }} ]
alter @VDENSE[pulse] = [ 0 0 {{ point.dense_start }} {{ point.dense }} {{ point.dense }} {{ point.dense }} {{ point.period }} {{ point.count }} ]
alter @VFINE[pulse] = [ 0 0 {{ point.fine_start }} {{ point.fine }} {{ point.fine }} {{ point.fine }} {{ point.fine_period }} {{ point.fine_count }} ]
alter @VTAIL[pwl] = [ 0 0{% for time in point.tail %} {{ time }} 0{% endfor %} ]
tran {{ point.tstep }} {{ point.tstop }} 0 {{ point.tmax }}
wrdata {{ point.file }} v({{ point.pin }}) {% for output in outputs %}v({{ output }}) i(VLP{{ output }}) i(VLN{{ output }}) {% endfor %}i(VDD) i(V{{ point.pin }}){% for node in nodes %} v({{ node }}){% endfor %}

{% endfor %}
rusage traniter
quit
.endc
.end
