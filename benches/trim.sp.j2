{% import "source.j2" as source with context -%}
* {{ cell }} replica current at each of the {{ 2 ** trim_bits }} trim codes at the test condition

{{ source.supply() }}

{{ source.trim(0) }}
{{ source.port() }}
{{ source.balun() }}

{{ source.dut() }}

.control
* the test condition, whatever point the deck runs at
option temp={{ test_temp }}
alter vdd dc={{ test_vdd }}
{% for code in range(2 ** trim_bits) %}
* code {{ code }}
{% for bit in range(trim_bits) -%}
alter vtrim{{ bit }} dc={{ test_vdd if code // 2 ** bit % 2 else 0 }}
{% endfor -%}
op
let replica = i(virep)
set replica_{{ code }} = $&replica
{% endfor %}
* step error of each code against the LSB from the end points
compose replica values{% for code in range(2 ** trim_bits) %} $replica_{{ code }}{% endfor %}

let step_ua = (replica[{{ 2 ** trim_bits - 1 }}] - replica[0]) * 1e6 / {{ 2 ** trim_bits - 1 }}
let steps_ua = (replica[1,{{ 2 ** trim_bits - 1 }}] - replica[0,{{ 2 ** trim_bits - 2 }}]) * 1e6
let dnl_lsb = vecmax(abs(steps_ua / step_ua - 1))
let span = replica[{{ 2 ** trim_bits - 1 }}] / replica[0]
{% for code in range(2 ** trim_bits) -%}
let replica_ua_{{ code }} = replica[{{ code }}] * 1e6
{% endfor -%}
print dnl_lsb step_ua span
print{% for code in range(2 ** trim_bits) %} replica_ua_{{ code }}{% endfor %}

.endc
.end
