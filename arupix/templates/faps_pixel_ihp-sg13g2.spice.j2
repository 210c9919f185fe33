* {{ design.cell }} on {{ design.kit.name }}, rendered by arupix from {{ source }}; do not edit
.subckt {{ design.cell }} {{ design.ports | join(' ') }}
{%- for device in design.transistors %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} GND {{ design.kit.nmos }} w={{ device.w_um }}u l={{ device.l_um }}u
{%- endfor %}
{%- for device in design.capacitors %}
X{{ device.name }} {{ device.top }} {{ device.bottom }} {{ design.kit.mim }} w={{ device.w_um }}u l={{ device.l_um }}u
{%- endfor %}
{%- for device in design.diodes %}
X{{ device.name }} {{ device.anode }} {{ device.cathode }} {{ design.kit.diode }} w={{ '%g' | format(device.sides_um[0]) }}u l={{ '%g' | format(device.sides_um[1]) }}u
{%- endfor %}
.ends {{ design.cell }}
