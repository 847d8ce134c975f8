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
{%- for device in devices %}
{%- set x = (loop.index0 % 6) * 300 %}
{%- set y = (loop.index0 // 6) * 200 %}
{%- if device.model == 'rppd' %}
C {sg13g2_pr/rppd.sym} {{ x }} {{ y }} 0 0 {name={{ device.name }}
w={{ device.w|um }}
l={{ device.l|um }}
model=rppd
body={{ device.body }}
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} {{ x }} {{ y - 30 }} 0 1 {name=l{{ loop.index }}p lab={{ device.plus }}}
C {devices/lab_pin.sym} {{ x }} {{ y + 30 }} 0 1 {name=l{{ loop.index }}m lab={{ device.minus }}}
{%- elif device.model == 'cap_cmim' %}
C {sg13g2_pr/cap_cmim.sym} {{ x }} {{ y }} 0 0 {name={{ device.name }}
model=cap_cmim
w={{ device.w|um }}
l={{ device.l|um }}
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x }} {{ y - 30 }} 0 1 {name=l{{ loop.index }}p lab={{ device.plus }}}
C {devices/lab_pin.sym} {{ x }} {{ y + 30 }} 0 1 {name=l{{ loop.index }}m lab={{ device.minus }}}
{%- else %}
{%- set top = device.d if device.model == 'sg13_hv_nmos' else device.s %}
{%- set bottom = device.s if device.model == 'sg13_hv_nmos' else device.d %}
C {sg13g2_pr/{{ device.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ device.name }}
l={{ device.l|um }}
w={{ device.w|um }}
ng={{ device.ng }}
m=1
model={{ device.model }}
spiceprefix=X
}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y - 30 }} 0 1 {name=l{{ loop.index }}d lab={{ top }}}
C {devices/lab_pin.sym} {{ x - 20 }} {{ y }} 0 0 {name=l{{ loop.index }}g lab={{ device.g }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y + 30 }} 0 1 {name=l{{ loop.index }}s lab={{ bottom }}}
C {devices/lab_pin.sym} {{ x + 20 }} {{ y }} 0 1 {name=l{{ loop.index }}b lab={{ device.b }}}
{%- endif %}
{%- endfor %}
