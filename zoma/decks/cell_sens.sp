* {{ cell }} {{ related }} to {{ output }}, {{ label }}, {{ purpose }} at slew {{ slew }} and load {{ load }}
.lib "{{ library }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} slew={{ slew }} cload={{ load }}
.param ramp='slew*{{ ramp_per_slew }}'

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
{% for source in sources %}
v{{ source.pin | lower }} {{ source.pin | lower }} 0 pwl({{ source.pwl }})
{% endfor %}
xdut {{ ports }} {{ cell }}
cload {{ output | lower }} 0 'cload'

.control
* nominal delvto of every transistor, read before any change
{% for transistor in transistors %}
let nominal_{{ transistor.key }} = {{ transistor.path }}
print nominal_{{ transistor.key }}
{% endfor %}

* nominal run over the full window, which sets the window of the others
tran 10p {{ tstop }}
meas tran delay_nominal trig v({{ related | lower }}) val={{ delay_in }} td={{ edge_time }} {{ input_edge }}=1 targ v({{ output | lower }}) val={{ delay_out }} td={{ edge_time }} {{ output_edge }}=1
meas tran slew_nominal trig v({{ output | lower }}) val={{ slew_from }} td={{ edge_time }} {{ output_edge }}=1 targ v({{ output | lower }}) val={{ slew_to }} td={{ edge_time }} {{ output_edge }}=1
meas tran last_nominal when v({{ output | lower }})={{ slew_to }} td={{ edge_time }} {{ output_edge }}=1
meas tran start_nominal find v({{ output | lower }}) at={{ edge_time }}
let window = last_nominal + {{ margin_fraction }}*(last_nominal - {{ edge_time }}) + {{ margin_floor }}
set window = "$&window"
{% for run in runs %}

{% for shift in run.shifts %}
alter {{ shift.path }} = nominal_{{ shift.key }}{{ shift.step }}
{% endfor %}
tran 10p $window
meas tran delay_{{ run.key }} trig v({{ related | lower }}) val={{ delay_in }} td={{ edge_time }} {{ input_edge }}=1 targ v({{ output | lower }}) val={{ delay_out }} td={{ edge_time }} {{ output_edge }}=1
meas tran slew_{{ run.key }} trig v({{ output | lower }}) val={{ slew_from }} td={{ edge_time }} {{ output_edge }}=1 targ v({{ output | lower }}) val={{ slew_to }} td={{ edge_time }} {{ output_edge }}=1
meas tran start_{{ run.key }} find v({{ output | lower }}) at={{ edge_time }}
{% endfor %}
quit
.endc
.end
