{%- macro level(line, value) -%}
{%- if line.analog -%}{{ '%.6g' % value }}{%- elif value -%}{vdd}{%- else -%}0{%- endif -%}
{%- endmacro -%}
* transient stimulus of faps_pixel, rendered by arupix from {{ stimulus.source }} and {{ stimulus.spec_source }}; do not edit
* INJ falls by 1000 q / C_INJ = {{ '%.2f' % (stimulus.injection_step_v * 1000) }} mV a step, with C_INJ = {{ '%.3f' % stimulus.injection_capacitance_ff }} fF from {{ stimulus.injection_source }}

* BIAS
ireference iref 0 {{ '%g' % (stimulus.reference_current_ua * 1e-6) }}
vtrim0 trim0 0 {{ '{vdd}' if stimulus.trim_lines[0] else 0 }}
vtrim1 trim1 0 {{ '{vdd}' if stimulus.trim_lines[1] else 0 }}

* COLUMN SINK
* The reference current is ideal because it belongs to the bench. The mirror's saturation voltage
* stays under 0.2 V at the sized sink current.
{%- for line in stimulus.sink_lines %}
{{ line }}
{%- endfor %}

* ROW LINES
{%- for name, line in stimulus.lines.items() %}
v{{ line.net }} {{ line.net }} 0 pwl(
{%- for time_ns, value in line.points() %}
+ {{ '%.10g' % time_ns }}n {{ level(line, value) }}
{%- endfor %}
+ )
{%- endfor %}

* MEASURES
.csparam cells={{ stimulus.cells }}
.csparam read_start={{ '%.10g' % (stimulus.read_start_ns * 1e-9) }}
.csparam read_slot={{ '%.10g' % (stimulus.burst.read_slot_ns * 1e-9) }}
.csparam read_first={{ '%.10g' % (stimulus.burst.read_sample_first_ns * 1e-9) }}
.csparam read_second={{ '%.10g' % (stimulus.burst.read_sample_second_ns * 1e-9) }}
.csparam stop={{ '%.10g' % (stimulus.stop_ns * 1e-9) }}
.csparam preset_share={{ '%g' % stimulus.preset_share }}
.csparam least_step={{ '%g' % stimulus.least_step_v }}
.csparam trim_code={{ stimulus.trim_code }}
