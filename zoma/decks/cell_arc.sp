* {{ cell }} {{ related }} to {{ output }}, {{ label }}
.lib "{{ library }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }} slew={{ points[0].slew }} cload={{ points[0].load }}
.param ramp='slew*{{ ramp_per_slew }}'

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
{% for source in sources %}
v{{ source.pin | lower }} {{ source.pin | lower }} 0 pwl({{ source.pwl }})
{% endfor %}
xdut {{ ports }} {{ cell }}
cload {{ output | lower }} 0 'cload'

.tran 10p {{ tstop }}

.control
{% for point in points %}
alterparam slew={{ point.slew }}
alterparam cload={{ point.load }}
reset
run
meas tran delay_{{ point.key }} trig v({{ related | lower }}) val={{ delay_in }} td={{ edge_time }} {{ input_edge }}=1 targ v({{ output | lower }}) val={{ delay_out }} td={{ edge_time }} {{ output_edge }}=1
meas tran slew_{{ point.key }} trig v({{ output | lower }}) val={{ slew_from }} td={{ edge_time }} {{ output_edge }}=1 targ v({{ output | lower }}) val={{ slew_to }} td={{ edge_time }} {{ output_edge }}=1
meas tran start_{{ point.key }} find v({{ output | lower }}) at={{ edge_time }}
meas tran final_{{ point.key }} find v({{ output | lower }}) at={{ tstop }}
{% endfor %}
quit
.endc
.end
