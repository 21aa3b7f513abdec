* {{ cell }} {{ related }} to {{ output }}, {{ label }}, kit Monte Carlo of {{ copies }} copies, deck {{ index }}
.lib "{{ library }}" {{ twin }}
.include "{{ netlist }}"
.temp {{ temp }}
.options seed={{ seed }}
.param vdd={{ vdd }} slew={{ points[0].slew }} cload={{ points[0].load }} tedge={{ points[0].edge }}
.param ramp='slew*{{ ramp_per_slew }}'

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
{% for source in sources %}
v{{ source.pin | lower }} {{ source.pin | lower }} 0 pwl({{ source.pwl }})
{% endfor %}
{% for copy in range(copies) %}
x{{ copy }} {{ ports[copy] }} {{ cell }}
cload{{ copy }} {{ output | lower }}{{ copy }} 0 'cload'
{% endfor %}

.control
{% for point in points %}
alterparam slew={{ point.slew }}
alterparam cload={{ point.load }}
alterparam tedge={{ point.edge }}
reset
tran 10p {{ point.window }}
{% for copy in range(copies) %}
meas tran delay_{{ point.key }}_{{ copy }} trig v({{ related | lower }}) val={{ delay_in }} td={{ point.edge }} {{ input_edge }}=1 targ v({{ output | lower }}{{ copy }}) val={{ delay_out }} td={{ point.edge }} {{ output_edge }}=1
meas tran slew_{{ point.key }}_{{ copy }} trig v({{ output | lower }}{{ copy }}) val={{ slew_from }} td={{ point.edge }} {{ output_edge }}=1 targ v({{ output | lower }}{{ copy }}) val={{ slew_to }} td={{ point.edge }} {{ output_edge }}=1
meas tran settled_{{ point.key }}_{{ copy }} find v({{ output | lower }}{{ copy }}) at={{ point.settled }}
meas tran start_{{ point.key }}_{{ copy }} find v({{ output | lower }}{{ copy }}) at={{ point.edge }}
{% endfor %}

* each copy's delvto after every reset; the runner fails on a value printed twice that differs
{% for copy in range(copies) %}
{% for transistor in transistors %}
let delvto_{{ copy }}_{{ transistor.key }} = @m.x{{ copy }}.{{ transistor.inner }}[delvto]
print delvto_{{ copy }}_{{ transistor.key }}
{% endfor %}
{% endfor %}
{% endfor %}
quit
.endc
.end
