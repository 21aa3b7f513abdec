* shift register at transistor level, {{ copies }} {{ "copy" if copies == 1 else "copies" }}{% if seed %}, kit Monte Carlo deck {{ index }}{% endif %}

.lib "{{ library }}" {{ section }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
{% if seed %}
.options seed={{ seed }}
{% endif %}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
{% for source in sources %}
v{{ source.net }} {{ source.net }} 0 pwl({{ source.pwl }})
{% endfor %}
{% for copy in range(copies) %}
{% for instance in instances[copy] %}
x{{ instance.name }} {{ instance.nodes }} {{ instance.cell }}
{% endfor %}
{% for load in loads[copy] %}
c{{ load.net }} {{ load.net }} 0 {{ load.value }}
{% endfor %}
{% endfor %}

.control
tran 10p {{ stop }}
{% for clock in clocks %}
meas tran {{ clock.key }} when v({{ clock.net }})={{ half }} rise={{ clock.count }}
{% endfor %}
{% for copy in range(copies) %}
{% for event in events[copy] %}
meas tran {{ event.key }} when v({{ event.net }})={{ half }} {{ event.edge }}=1 td={{ event.after }}
{% endfor %}
{% endfor %}
quit
.endc
.end
