{#- Supply, trim word, off-chip balun and output loads of every bench, with the values of the spec -#}

{% macro supply(level="{vdd}") -%}
* supply, and IREP through its ammeter
vdd vdd 0 {{ level }}
virep vdd irep 0
{%- endmacro %}

{% macro trim(code=trim_code, level="{vdd}", calibrated=false) -%}
{% if calibrated -%}
* trim word, set by the calibration in the control block
{% else -%}
* trim word {{ "{:0{}b}".format(code, trim_bits) }}
{% endif -%}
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

{% macro calibrate(measure=false) -%}
* Calibration as at wafer test: at {{ test_temp }} C and {{ test_vdd }} V, the smallest trim code whose replica
* current (into IREP) reaches {{ target_ua }} uA, by successive approximation from code {{ 2 ** trim_bits - 1 }} down, one bit
* an operating point (exact while the trim is monotonic). alter changes the sources without a reset, which
* would restore the deck's temperature and supply; the deck's own are saved here and restored after the search.
set deck_temp = $temp
let deck_vdd = @vdd[dc]
set deck_vdd = $&deck_vdd
option temp={{ test_temp }}
alter vdd dc={{ test_vdd }}
{% for bit in range(trim_bits) -%}
alter vtrim{{ bit }} dc={{ test_vdd }}
{% endfor -%}
{% if measure -%}
* code {{ 2 ** trim_bits - 1 }}, the top of the range; it stays the code when no code reaches the target
op
let replica_top = i(virep)
set replica_top = $&replica_top
set replica_held = $&replica_top
{% endif -%}
{% for bit in range(trim_bits) | reverse %}
* bit {{ bit }}: cleared only if the replica is seen to reach the target without it
alter vtrim{{ bit }} dc=0
op
set trim_bit{{ bit }} = 1
if i(virep) >= {{ target_a }}
  set trim_bit{{ bit }} = 0
{% if measure -%}
  let replica_held = i(virep)
  set replica_held = $&replica_held
{% endif -%}
else
  alter vtrim{{ bit }} dc={{ test_vdd }}
end
{% endfor -%}
{% if measure %}
* code 0, the bottom of the range, for the LSB from the end points
{% for bit in range(trim_bits) -%}
alter vtrim{{ bit }} dc=0
{% endfor -%}
op
let replica_bottom = i(virep)
set replica_bottom = $&replica_bottom
{% endif %}
* the code held at the deck's own temperature and supply
option temp=$deck_temp
alter vdd dc=$deck_vdd
{% for bit in range(trim_bits) -%}
let level = $trim_bit{{ bit }} * $deck_vdd
alter vtrim{{ bit }} dc=$&level
{% endfor -%}
{%- endmacro %}
