* {{ title }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
.param vdd={{ vdd }} rramp={{ points[0].rramp }} cramp={{ points[0].cramp }} trel={{ base }} tcon={{ base }}

vpwr vpwr 0 'vdd'
vgnd vgnd 0 0
{% for source in sources %}
v{{ source.pin | lower }} {{ source.pin | lower }} 0 pwl({{ source.pwl }})
{% endfor %}
{% for line in dut %}
{{ line }}
{% endfor %}
cload {{ output | lower }} 0 {{ load }}
{#
  the measurements of each transient are redirected, so that the log holds only the printed results;
  one transient at the offset in const.off: the constrained edge comes first when sign is 1, and the related
  edge waits for it so that neither starts before const.base; verdict 1 is a pass
#}
{% macro trial(into) %}
let const.lead = (const.sign*const.off + abs(const.sign*const.off))/2
let const.trel_v = const.base + const.lead
let const.tcon_v = const.trel_v - const.sign*const.off
let const.tstop_v = const.base + abs(const.off) + const.tail
let const.final_v = const.tstop_v - {{ final_before }}
alterparam trel = $&trel_v
alterparam tcon = $&tcon_v
reset
tran {{ step }} $&tstop_v
let const.runs = const.runs + 1
meas tran fin find v({{ output | lower }}) at=$&final_v > /dev/null
{% if verdict == "keep" %}
meas tran top max v({{ output | lower }}) from=$&watch to=$&final_v > /dev/null
meas tran bottom min v({{ output | lower }}) from=$&watch to=$&final_v > /dev/null
let const.{{ into }} = ((top - {{ target }}) le {{ moved }}) and (({{ target }} - bottom) le {{ moved }})
{% else %}
let const.{{ into }} = abs(fin - {{ target }}) le {{ moved }}
{% if verdict == "capture" %}
if const.{{ into }}
let const.trig_v = const.trel_v - const.rramp
meas tran delay trig v({{ related | lower }}) val={{ delay_in }} td=$&trig_v {{ related_edge }}=1 targ v({{ output | lower }}) val={{ delay_out }} td=$&trig_v {{ output_edge }}=1 > /dev/null
let const.delay_v = delay
let const.{{ into }} = delay le const.ref*{{ push_out }}
end
{% endif %}
{% endif %}
destroy all
{% endmacro %}

.control
* state of the search, kept in the const plot that outlives each transient's
{% for name in ("rramp", "cramp", "sign", "base", "watch", "tail", "runs", "half", "doubled", "more", "ref", "off",
                "delay_v", "lead", "trel_v", "tcon_v", "tstop_v", "trig_v", "lo", "hi", "at_lo", "at_hi", "at_mid",
                "reached", "verdict", "final_v") %}
let {{ name }} = 0
{% endfor %}
{% for point in points %}
* point {{ point.key }}: related {{ point.related_slew }} ns, constrained {{ point.constrained_slew }} ns
let const.rramp = {{ point.rramp }}
let const.cramp = {{ point.cramp }}
let const.sign = {{ sign }}
let const.base = {{ point.base }}
let const.watch = {{ point.watch }}
let const.tail = {{ point.tail }}
let const.runs = 0
alterparam rramp = $&rramp
alterparam cramp = $&cramp
{% if mode == "bisect" %}
let const.half = {{ point.half }}
let const.doubled = 0
let const.more = 1
while const.more
{% if verdict == "capture" %}
let const.ref = 1
let const.off = {{ point.centre }} + 2*const.half
let const.delay_v = -1
{{ trial("reached") }}
let const.ref = const.delay_v
{% endif %}
let const.lo = {{ point.centre }} - {{ point.reach }}*const.half
let const.hi = {{ point.centre }} + const.half
let const.off = const.lo
{{ trial("at_lo") }}
let const.off = const.hi
{{ trial("at_hi") }}
let const.more = (const.at_lo eq const.at_hi) and (const.doubled lt {{ doublings }}){% if floor %} and (const.at_lo eq 0){% endif %}

if const.more
let const.half = 2*const.half
let const.doubled = const.doubled + 1
end
end
if (const.at_lo eq 0) and (const.at_hi eq 1)
while (const.hi - const.lo) ge {{ resolution }}
let const.off = (const.lo + const.hi)/2
{{ trial("at_mid") }}
if const.at_mid
let const.hi = const.off
else
let const.lo = const.off
end
end
end
{% if verdict == "capture" %}
let {{ point.key }}_ref = const.ref
print {{ point.key }}_ref
{% endif %}
let {{ point.key }}_lo = const.lo
let {{ point.key }}_hi = const.hi
let {{ point.key }}_at_lo = const.at_lo
let {{ point.key }}_at_hi = const.at_hi
let {{ point.key }}_doubled = const.doubled
let {{ point.key }}_runs = const.runs
print {{ point.key }}_lo {{ point.key }}_hi {{ point.key }}_at_lo {{ point.key }}_at_hi {{ point.key }}_doubled {{ point.key }}_runs
{% else %}
{% if verdict == "capture" %}
let const.ref = 1
let const.off = {{ point.long }}
let const.delay_v = -1
{{ trial("reached") }}
let const.ref = const.delay_v
let {{ point.key }}_ref = const.ref
print {{ point.key }}_ref
{% endif %}
{% for offset in point.offsets %}
let const.off = {{ offset.value }}
{{ trial("verdict") }}
let {{ point.key }}_{{ offset.name }} = const.verdict
print {{ point.key }}_{{ offset.name }}
{% endfor %}
{% endif %}
{% endfor %}
quit
.endc
.end
