* IMPEL transient of {{ cell }}, pin {{ pin }} {{ input_edge }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.options {{ options }}

{{ netlist }}

* SUPPLY AND LOAD
Vdd vdd 0 {{ vdd }}
Vin in 0 pwl(0 {{ input_start }} 1 {{ input_start }})
X1 {{ nodes }} {{ cell }}
Cload out 0 1e-15

.control
set numdgt=12
save v(in) v(out)
{% for point in points %}
{% set name = "p%d" % loop.index0 %}

* POINT {{ loop.index0 }}: slew {{ point.slew }} ns, load {{ point.load }} pF
alter cload = {{ point.capacitance }}
{% if point.stop is none %}
alter @vin[pwl] = [ {{ point.straight }} ]
let window = {{ point.bound }}
let tmax = window/50
tran {{ point.step }} $&window 0 $&tmax
if v(out)[length(v(out))-1] {{ unfinished }} {{ final_level }}
  let window = 2*window
  let tmax = window/50
  tran {{ point.step }} $&window 0 $&tmax
end
meas tran {{ name }}_estimate when v(out)={{ final_level }} {{ output_edge }}=1
let stop = 2*{{ name }}_estimate
if stop < {{ point.floor }}
  let stop = {{ point.floor }}
end
{% else %}
let stop = {{ point.stop }}
{% endif %}
alter @vin[pwl] = [ {{ point.held }} ]
let tmax = stop/{{ divisions }}
tran {{ point.step }} $&stop 0 $&tmax
if v(out)[length(v(out))-1] {{ unfinished }} {{ final_level }}
  let stop = 2*stop
  let tmax = stop/{{ divisions }}
  tran {{ point.step }} $&stop 0 $&tmax
end
meas tran {{ name }}_input when v(in)={{ input_level }} {{ input_edge }}=1
meas tran {{ name }}_output when v(out)={{ output_level }} {{ output_edge }}=1
meas tran {{ name }}_lower when v(out)={{ lower_level }} {{ output_edge }}=1
meas tran {{ name }}_upper when v(out)={{ upper_level }} {{ output_edge }}=1
let {{ name }}_start = v(out)[0]
let {{ name }}_end = v(out)[length(v(out))-1]
let {{ name }}_window = time[length(time)-1]
print {{ name }}_input {{ name }}_output {{ name }}_lower {{ name }}_upper {{ name }}_start {{ name }}_end {{ name }}_window
{% if waveform %}
wrdata {{ name }}_wave.txt v(in) v(out)
{% endif %}
destroy all
{% endfor %}
.endc
.end
