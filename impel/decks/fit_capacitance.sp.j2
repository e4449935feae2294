* IMPEL terminal capacitance matrix {{ corner }} {{ variant }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.option gmin=1e-18

* INSTANCE SIGNATURES
{% for instance in instances %}
vd{{ loop.index0 }} d{{ loop.index0 }} 0 0
vg{{ loop.index0 }} g{{ loop.index0 }} 0 0
vs{{ loop.index0 }} s{{ loop.index0 }} 0 0
vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ instance.bulk }}
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} s{{ loop.index0 }} b{{ loop.index0 }} {{ instance.model }} {{ instance.parameters }}
{% endfor %}

.control
let frequency = {{ frequency }}
let omega = 2 * pi * frequency
{% for instance in instances %}
{% set k = loop.index0 %}
* INSTANCE {{ k }} {{ instance.parameters }}
let body_index = 0
while body_index < {{ body_steps }}
  let vsb = body_index * {{ body_step }}
  let vs = {{ 'vsb' if instance.polarity == 'n' else vdd ~ ' - vsb' }}
  alter vs{{ k }} dc = $&vs
  let gate_index = 0
  while gate_index < {{ steps }}
    let vgs = gate_index * {{ step }}
    let vg = vs {{ '+' if instance.polarity == 'n' else '-' }} vgs
    alter vg{{ k }} dc = $&vg
    let drain_index = 0
    while drain_index < {{ steps }}
      let vds = drain_index * {{ step }}
      let vd = vs {{ '+' if instance.polarity == 'n' else '-' }} vds
      alter vd{{ k }} dc = $&vd
{% for terminal in 'dgsb' %}
      alter v{{ terminal }}{{ k }} ac = 1
      ac lin 1 $&frequency $&frequency
      let cd = imag(-i(vd{{ k }})) / omega
      let cg = imag(-i(vg{{ k }})) / omega
      let cs = imag(-i(vs{{ k }})) / omega
      let cb = imag(-i(vb{{ k }})) / omega
      echo "@@ {{ k }} {{ terminal }} $&gate_index $&drain_index $&body_index $&cd $&cg $&cs $&cb"
      destroy all
      alter v{{ terminal }}{{ k }} ac = 0
{% endfor %}
      let drain_index = drain_index + 1
    end
    let gate_index = gate_index + 1
  end
  let body_index = body_index + 1
end
alter vs{{ k }} dc = 0
alter vg{{ k }} dc = 0
alter vd{{ k }} dc = 0
{% endfor %}
.endc
.end
