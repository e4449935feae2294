* IMPEL transients of {{ cell }}, {{ points | length }} points
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.options {{ options }}
.param tin=1e-9 cload=1e-15
{% for input in inputs %}
.param {{ input }}_start=0 {{ input }}_end=0
{% endfor %}

{{ netlist }}

* SUPPLY, INPUTS AND LOAD
* Every input ramps over the same corners, so a side input held at one level adds no breakpoint of its own.
Vdd vdd 0 {{ vdd }}
{% for input in inputs %}
V{{ input }} {{ input }} 0 pwl(
{% for step in range(divisions + 1) %}
+ {tin*{{ step }}/{{ divisions }}} {{ '{' }}{{ input }}_start+({{ input }}_end-{{ input }}_start)*{{ step }}/{{ divisions }}{{ '}' }}
{% endfor %}
+ )
{% endfor %}
X1 {{ nodes }} {{ cell }}
Cload out 0 {cload}

.control
set numdgt=12
save v(out){% for input in inputs %} v({{ input }}){% endfor %}

{% for point in points %}
{% set name = "p%d" % loop.index0 %}

* POINT {{ loop.index0 }}: {{ point.pin }} {{ point.input_edge }}, output {{ point.output_edge }}, slew {{ point.slew }} ns, load {{ point.load }} pF
alterparam tin={{ point.swing }}
alterparam cload={{ point.capacitance }}
{% for level in point.levels %}
alterparam {{ level.param }}_start={{ level.start }}
alterparam {{ level.param }}_end={{ level.end }}
{% endfor %}
reset
{% if point.stop is none %}
let window = {{ point.bound }}
let tmax = window/50
tran {{ point.step }} $&window 0 $&tmax
rusage trantime
if v(out)[length(v(out))-1] {{ point.unfinished }} {{ point.final_level }}
  let window = 2*window
  let tmax = window/50
  tran {{ point.step }} $&window 0 $&tmax
  rusage trantime
end
meas tran {{ name }}_estimate when v(out)={{ point.final_level }} {{ point.output_edge }}=1
let stop = 2*{{ name }}_estimate
if stop < {{ point.floor }}
  let stop = {{ point.floor }}
end
{% else %}
let stop = {{ point.stop }}
{% endif %}
let tmax = stop/{{ divisions }}
tran {{ point.step }} $&stop 0 $&tmax
rusage trantime
if v(out)[length(v(out))-1] {{ point.unfinished }} {{ point.final_level }}
  let stop = 2*stop
  let tmax = stop/{{ divisions }}
  tran {{ point.step }} $&stop 0 $&tmax
  rusage trantime
end
meas tran {{ name }}_input when v({{ point.node }})={{ point.input_level }} {{ point.input_edge }}=1
meas tran {{ name }}_output when v(out)={{ point.output_level }} {{ point.output_edge }}=1
meas tran {{ name }}_lower when v(out)={{ point.lower_level }} {{ point.output_edge }}=1
meas tran {{ name }}_upper when v(out)={{ point.upper_level }} {{ point.output_edge }}=1
let {{ name }}_start = v(out)[0]
let {{ name }}_end = v(out)[length(v(out))-1]
let {{ name }}_window = time[length(time)-1]
print {{ name }}_input {{ name }}_output {{ name }}_lower {{ name }}_upper {{ name }}_start {{ name }}_end {{ name }}_window
{% if waveform %}
wrdata {{ name }}_wave.txt v({{ point.node }}) v(out)
{% endif %}
destroy all
{% endfor %}
.endc
.end
