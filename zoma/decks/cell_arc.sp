* {{ cell }} {{ related }} to {{ output }}, {{ label }}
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
tran {{ step }} {{ point.tstop }}
meas tran delay_{{ point.key }} trig v({{ related | lower }}) val={{ delay_in }} td={{ point.edge }} {{ input_edge }}=1 targ v({{ output | lower }}) val={{ delay_out }} td={{ point.edge }} {{ output_edge }}=1
meas tran slew_{{ point.key }} trig v({{ output | lower }}) val={{ slew_from }} td={{ point.edge }} {{ output_edge }}=1 targ v({{ output | lower }}) val={{ slew_to }} td={{ point.edge }} {{ output_edge }}=1
meas tran settled_{{ point.key }} find v({{ output | lower }}) at={{ point.settled }}
meas tran start_{{ point.key }} find v({{ output | lower }}) at={{ point.edge }}
meas tran final_{{ point.key }} find v({{ output | lower }}) at={{ point.final }}
{% endfor %}
quit
.endc
.end
