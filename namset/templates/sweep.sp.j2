* {{ device }} at {{ section }}, {{ temperature }} C, vsb = {{ vsb }} V
.lib {{ library }} {{ section }}
.temp {{ temperature }}

vg g 0 0
vd d 0 {{ sign * vds_segments[0][0] }}
vb b 0 {{ -sign * vsb }}
{% for length in lengths %}
vg{{ loop.index0 }} g g{{ loop.index0 }} 0
vd{{ loop.index0 }} d d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 b {{ device }} w={{ width }}u l={{ length }}u ng={{ fingers }}
{% endfor %}

.control
* gate-bulk overlap, which the operating point leaves out of cgg
alter vg acmag=1
ac lin 1 1k 1k
{% for length in lengths %}
let cgb{{ loop.index0 }} = imag(i(vg{{ loop.index0 }}))/(2*pi*1e3) - @n.x{{ loop.index0 }}.n{{ device }}[cgg] - @n.x{{ loop.index0 }}.n{{ device }}[cgsol] - @n.x{{ loop.index0 }}.n{{ device }}[cgdol]
print cgb{{ loop.index0 }}
{% endfor %}
alter vg acmag=0

save v(g) v(d){% for length in lengths %}{% set index = loop.index0 %}{% for name in outputs %} @n.x{{ index }}.n{{ device }}[{{ name }}]{% endfor %}{% endfor %}

{% for start, stop, step in vds_segments %}
dc vg 0 {{ sign * vgs[1] }} {{ sign * vgs[2] }} vd {{ sign * start }} {{ sign * stop }} {{ sign * step }}
write vds{{ loop.index0 }}.raw
{% endfor %}
.endc
.end
