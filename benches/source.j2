{#- Supply, trim word, off-chip balun and output loads of every bench, with the values of the spec -#}

{% macro supply(level="{vdd}") -%}
* supply, and IREP through its ammeter
vdd vdd 0 {{ level }}
virep vdd irep 0
{%- endmacro %}

{% macro trim(code=trim_code, level="{vdd}") -%}
* trim word {{ "{:0{}b}".format(code, trim_bits) }}
{% for bit in range(trim_bits) -%}
vtrim{{ bit }} trim{{ bit }} 0 {{ level if code // 2 ** bit % 2 else 0 }}
{% endfor -%}
{%- endmacro %}

{% macro set_bits(code=trim_code) -%}
{% for bit in range(trim_bits) if code // 2 ** bit % 2 %}{{ bit }} {% endfor -%}
{%- endmacro %}

{% macro port(drive="dc 0") -%}
* {{ source_ohm }} ohm port
vsrc src 0 {{ drive }}
rsrc src port {{ source_ohm }}
{%- endmacro %}

{% macro balun(node="port") -%}
* off-chip centre-tapped balun, {{ source_ohm }} ohm port to {{ differential_ohm }} ohm differential, centre tap on ground
ebalp inpx 0 {{ node }} 0 {{ ratio }}
ebaln innx 0 {{ node }} 0 -{{ ratio }}
vsensp inpx inp 0
vsensn innx inn 0
fbalp {{ node }} 0 vsensp {{ ratio }}
fbaln {{ node }} 0 vsensn -{{ ratio }}
{%- endmacro %}

{% macro dut(nodes=none) -%}
{% if nodes is none -%}
xdut inp inn outp outn {% for bit in range(trim_bits) %}trim{{ bit }} {% endfor %}irep vdd 0 {{ cell }}
{% else -%}
xdut {{ nodes | join(" ") }} {{ cell }}
{% endif -%}
cload1 outp 0 {{ load_ff }}f
cload2 outn 0 {{ load_ff }}f
{%- endmacro %}
