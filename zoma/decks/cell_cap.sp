* {{ cell }} input capacitance, charge over swing
.lib "{{ library }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.param vdd={{ vdd }}

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
{% for source in sources %}
v{{ source.pin | lower }} {{ source.pin | lower }} 0 pwl({{ source.pwl }})
{% endfor %}
xdut {{ ports }} {{ cell }}
{% for output in outputs %}
cload_{{ output }} {{ output }} 0 1f
{% endfor %}

.tran 10p {{ tstop }}

.control
run
{% for window in windows %}
meas tran charge_{{ window.key }} integ i(v{{ window.pin | lower }}) from={{ window.start }} to={{ window.stop }}
{% endfor %}
quit
.endc
.end
