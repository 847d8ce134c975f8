v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {{ '{' }}{{ name }}  {{ title }}{{ '}' }} 0 -200 0 0 0.6 0.6 {}
{%- for port in ports %}
C {devices/{{ port.kind }}.sym} -400 {{ loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{%- endfor %}
{%- for instance in instances %}
{%- set x = (loop.index0 % 3) * 600 + 200 %}
{%- set y = (loop.index0 // 3) * 700 %}
C {{ '{' }}{{ instance.symbol }}{{ '}' }} {{ x }} {{ y }} 0 0 {name={{ instance.name }}}
{%- set outer = loop.index %}
{%- for net in instance.nets %}
C {devices/lab_pin.sym} {{ x - 100 }} {{ y + loop.index0 * 20 }} 0 0 {name=l{{ outer }}_{{ loop.index }} lab={{ net }}}
{%- endfor %}
{%- endfor %}
