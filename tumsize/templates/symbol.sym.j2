v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 {{ ports|length * 20 }} 80 {{ ports|length * 20 }} {}
L 4 -80 -30 -80 {{ ports|length * 20 }} {}
L 4 80 -30 80 {{ ports|length * 20 }} {}
{%- for port in ports %}
B 5 -102.5 {{ loop.index0 * 20 - 2.5 }} -97.5 {{ loop.index0 * 20 + 2.5 }} {name={{ port.name }} dir={{ port.dir }}}
L 4 -100 {{ loop.index0 * 20 }} -80 {{ loop.index0 * 20 }} {}
T {{ '{' }}{{ port.name }}{{ '}' }} -75 {{ loop.index0 * 20 - 6 }} 0 0 0.15 0.15 {}
{%- endfor %}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
