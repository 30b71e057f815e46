{% import "source.j2" as source with context -%}
* {{ cell }} supply current drift from the test condition, the calibrated trim code held

{{ source.supply() }}

{{ source.trim(0, calibrated=true) }}
{{ source.port() }}
{{ source.balun() }}

{{ source.dut() }}

.control
{{ source.calibrate() }}

* the test condition, whatever point the deck runs at
option temp={{ test_temp }}
alter vdd dc={{ test_vdd }}
{% for bit in range(trim_bits) -%}
let level = $trim_bit{{ bit }} * {{ test_vdd }}
alter vtrim{{ bit }} dc=$&level
{% endfor -%}
op
let idd = -i(vdd)
set idd_test = $&idd

* hot, high supply, the set bits at the high supply too
option temp={{ temperatures[1] }}
alter vdd dc={{ supply[1] }}
{% for bit in range(trim_bits) -%}
let level = $trim_bit{{ bit }} * {{ supply[1] }}
alter vtrim{{ bit }} dc=$&level
{% endfor -%}
op
let idd = -i(vdd)
set idd_hot = $&idd

* cold, high supply
option temp={{ temperatures[0] }}
op
let idd = -i(vdd)
let hot_factor = $idd_hot / $idd_test
let cold_factor = idd / $idd_test
let idd_test_ma = $idd_test * 1e3
print idd_test_ma hot_factor cold_factor
.endc
.end
