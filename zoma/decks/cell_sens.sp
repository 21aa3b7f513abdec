* {{ cell }} {{ related }} to {{ output }}, {{ label }}, {{ purpose }} at {{ points | length }} points
.lib "{{ library }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} slew={{ points[0].slew }} cload={{ points[0].load }} tedge={{ points[0].edge }}
.param ramp='slew*{{ ramp_per_slew }}'

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
{% for source in sources %}
v{{ source.pin | lower }} {{ source.pin | lower }} 0 pwl({{ source.pwl }})
{% endfor %}
xdut {{ ports }} {{ cell }}
cload {{ output | lower }} 0 'cload'

.control
{% for point in points %}
alterparam slew={{ point.slew }}
alterparam cload={{ point.load }}
alterparam tedge={{ point.edge }}
reset

* nominal delvto after the reset; the runner fails on a value printed twice that differs
{% for transistor in transistors %}
let nominal_{{ transistor.key }} = {{ transistor.path }}
print nominal_{{ transistor.key }}
{% endfor %}

* nominal run over the full window, which sets the window of the others
tran 10p {{ point.tstop }}
meas tran delay_{{ point.key }}_nominal trig v({{ related | lower }}) val={{ delay_in }} td={{ point.edge }} {{ input_edge }}=1 targ v({{ output | lower }}) val={{ delay_out }} td={{ point.edge }} {{ output_edge }}=1
meas tran slew_{{ point.key }}_nominal trig v({{ output | lower }}) val={{ slew_from }} td={{ point.edge }} {{ output_edge }}=1 targ v({{ output | lower }}) val={{ slew_to }} td={{ point.edge }} {{ output_edge }}=1
meas tran last_{{ point.key }}_nominal when v({{ output | lower }})={{ slew_to }} td={{ point.edge }} {{ output_edge }}=1
meas tran settled_{{ point.key }}_nominal find v({{ output | lower }}) at={{ point.settled }}
meas tran start_{{ point.key }}_nominal find v({{ output | lower }}) at={{ point.edge }}
let window = last_{{ point.key }}_nominal + {{ margin_fraction }}*(last_{{ point.key }}_nominal - {{ point.edge }}) + {{ margin_floor }}
set window = "$&window"
{% for run in point.runs %}

{% for shift in run.shifts %}
alter {{ shift.path }} = nominal_{{ shift.key }}{{ shift.step }}
{% endfor %}
tran 10p $window
meas tran delay_{{ point.key }}_{{ run.key }} trig v({{ related | lower }}) val={{ delay_in }} td={{ point.edge }} {{ input_edge }}=1 targ v({{ output | lower }}) val={{ delay_out }} td={{ point.edge }} {{ output_edge }}=1
meas tran slew_{{ point.key }}_{{ run.key }} trig v({{ output | lower }}) val={{ slew_from }} td={{ point.edge }} {{ output_edge }}=1 targ v({{ output | lower }}) val={{ slew_to }} td={{ point.edge }} {{ output_edge }}=1
meas tran settled_{{ point.key }}_{{ run.key }} find v({{ output | lower }}) at={{ point.settled }}
meas tran start_{{ point.key }}_{{ run.key }} find v({{ output | lower }}) at={{ point.edge }}
{% endfor %}

{% endfor %}
quit
.endc
.end
