* {{ device }} look-up table, {{ instances | length }} instances at W {{ width }} um
.lib "{{ library }}" {{ section }}
.temp {{ temperature }}

* gate, drain, source and one body node a bias
vg g 0 0
vd dn 0 0 ac 1
vs s 0 0
{% for body in bodies %}
vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ body }}
{% endfor %}

* every drain current passes vtot, and hout turns it into a voltage for .noise
vtot dn d 0
hout out 0 vtot 1

{% for instance in instances %}
vi{{ loop.index0 }} d d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g s b{{ instance.body }} {{ device }} w={{ width }} l={{ instance.length }}
{% endfor %}

.control
set sqrnoise
set wr_singlescale
set appendwrite

{% if points %}
* direct points

{% for point in points %}
alter vg dc = {{ point.vg }}
alter vd dc = {{ point.vd }}
op
wrdata op.txt {{ op_vectors }}
destroy all
noise v(out) vd dec 1 {{ noise_start }} {{ noise_stop }} 1
setplot previous
wrdata noise.txt {{ noise_vectors }}
destroy all
{% endfor %}
{% else %}
* noise over the grid, drain loop outside, one loop a run of equal VDS steps
{% for segment in segments %}
let jd = 0
while jd < {{ segment.count }}
  let vds = {{ segment.first }} + {{ segment.step }} * jd
  alter vd dc = $&vds
  let jg = 0
  while jg < {{ vgs_count }}
    let vgs = {{ vgs_step }} * jg
    alter vg dc = $&vgs
    noise v(out) vd dec 1 {{ noise_start }} {{ noise_stop }} 1
    setplot previous
    wrdata noise.txt {{ noise_vectors }}
    destroy all
    let jg = jg + 1
  end
  let jd = jd + 1
end
{% endfor %}

* operating point over the grid, saved only now because a save list also limits the noise vectors
save v(dn)
{% for vector in op_vectors.split() %}
save {{ vector }}
{% endfor %}
{% for segment in segments %}
dc vg 0 {{ vgs_stop }} {{ vgs_step }} vd {{ segment.first }} {{ segment.last }} {{ segment.step }}
wrdata dc.txt v(dn) {{ op_vectors }}
destroy all
{% endfor %}
{% endif %}
quit
.endc
.end
