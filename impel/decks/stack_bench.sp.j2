* IMPEL stacked-device bench {{ corner }}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
.option gmin={{ gmin }}

{% for stack in stacks %}
{% set c = "c%d_" % loop.index0 %}
* {{ stack.label }}
v{{ c }}out {{ c }}out 0 {{ stack.output }}
v{{ c }}rail {{ c }}rail 0 {{ stack.rail }}
v{{ c }}gate {{ c }}gate 0 {{ stack.gate }}
v{{ c }}bulk {{ c }}bulk 0 {{ stack.bulk }}
{% for device, drain, source in stack.devices %}
x{{ c }}{{ device }} {{ c }}{{ drain }} {{ c }}gate {{ c }}{{ source }} {{ c }}bulk {{ stack.model }} {{ stack.size }}
{% endfor %}
{% endfor %}

.control
op
{% for stack in stacks %}
let node{{ loop.index0 }} = v(c{{ loop.index0 }}_s0)
let vth{{ loop.index0 }} = @m.xc{{ loop.index0 }}_top.m{{ stack.model }}[vth]
print node{{ loop.index0 }} vth{{ loop.index0 }}
{% endfor %}
.endc
.end
