* {{ bias.cell }} on {{ kit.name }}, rendered by arupix from {{ source }}; do not edit
.subckt {{ bias.cell }} {{ bias.ports | join(' ') }}
{%- for device in bias.units %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ kit.pmos if device.kind == 'pmos' else kit.nmos }} w={{ device.w_um }}u l={{ device.l_um }}u
{%- endfor %}
.ends {{ bias.cell }}
