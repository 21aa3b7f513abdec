* die {{ die }} of the nested run, {{ instances | length }} devices, seed {{ seed }}
.lib "{{ library }}" {{ twin }}
{% if draws_global %}
* process switch on; every live statistic it gates is drawn below
.param MC_PR_SWITCH=1
{% endif %}
{% if functions %}
* the kit's live statistics, one draw a die: ngspice makes a .param that holds a draw a
* function drawn at every reference, so each is replaced by a function of the die's value
{% endif %}
{% for draw in functions %}
.func {{ draw.name }}() {{ '{' }}{{ draw.value }}{{ '}' }}
{% endfor %}
* plain threshold and oxide terms, drawn for this die by the project
{% for draw in draws %}
.param {{ draw.name }}={{ draw.value }}
{% endfor %}
.temp {{ temperature }}
.options seed={{ seed }}

vg g 0 0
vs s 0 0
vb b 0 0
vsel sel 0 0

* each group scales the common gate to its own polarity and supply; its drain sits at 50 mV
* for the threshold sweep and follows the gate for the supply sweep
{% for group in groups %}
e{{ group.name }} g{{ group.name }} 0 g 0 {{ group.gain }}
b{{ group.name }} d{{ group.name }} 0 v = {{ group.linear }} * (1 - v(sel)) + v(g{{ group.name }}) * v(sel)
{% endfor %}

{% for instance in instances %}
vi{{ loop.index0 }} d{{ instance.group }} n{{ loop.index0 }} 0
x{{ loop.index0 }} n{{ loop.index0 }} g{{ instance.group }} s b {{ instance.device }} w={{ instance.width }} l={{ instance.length }}
{% endfor %}

* the kit's global statistics as the devices read them
{% for name in printed %}
vp_{{ name }} p_{{ name }} 0 {{ '{' }}{{ name }}{{ '}' }}
{% endfor %}

.control
set wr_singlescale
set numdgt=12
{% if printed %}
op
{% for name in printed %}
let {{ name }} = v(p_{{ name }})
{% endfor %}
print {% for name in printed %}{{ name }} {% endfor %}

{% endif %}
dc vg 0 {{ stop }} {{ step }}
wrdata idvg.txt {% for instance in instances %}i(vi{{ loop.index0 }}) {% endfor %}

alter vsel dc = 1
dc vg 0 {{ stop }} {{ step }}
wrdata idvdd.txt {% for instance in instances %}i(vi{{ loop.index0 }}) {% endfor %}

quit
.endc
.end
