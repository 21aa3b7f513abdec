* {{ device }} extraction gain, delvto moved by plus and minus {{ shift }} V at {{ instances | length // 2 }} sizes
.lib "{{ library }}" {{ section }}
.temp {{ temperature }}

vg g 0 0
vs s 0 0
vd d 0 {{ drain }}
vb b 0 {{ body }}

{% for instance in instances %}
vi{{ loop.index0 }} d n{{ loop.index0 }} 0
x{{ loop.index0 }} n{{ loop.index0 }} g s b {{ device }} w={{ instance.width }} l={{ instance.length }}
{% endfor %}

.control
set wr_singlescale

* delvto moved from its nominal value, which the section sets
{% for instance in instances %}
let nominal{{ loop.index0 }} = @m.x{{ loop.index0 }}.m{{ device }}[delvto]
alter @m.x{{ loop.index0 }}.m{{ device }}[delvto] = nominal{{ loop.index0 }}{{ instance.shift }}
let moved{{ loop.index0 }} = @m.x{{ loop.index0 }}.m{{ device }}[delvto] - nominal{{ loop.index0 }}
print moved{{ loop.index0 }}
{% endfor %}

dc vg 0 {{ stop }} {{ step }}
wrdata idvg.txt {% for instance in instances %}i(vi{{ loop.index0 }}) {% endfor %}

quit
.endc
.end
