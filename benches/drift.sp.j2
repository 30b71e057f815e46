{% import "source.j2" as source with context -%}
* {{ cell }} supply current drift from the test condition, trim code {{ trim_code }} held

* The deck runs at the test condition ({{ test_temp }} C, {{ test_vdd }} V), and the control block moves supply and temperature.
{{ source.supply() }}

{{ source.trim() }}
{{ source.port() }}
{{ source.balun() }}

{{ source.dut() }}

.control
op
let idd_test = -i(vdd)

* hot, high supply
option temp={{ temperatures[1] }}
alter vdd dc={{ supply[1] }}
{% for bit in source.set_bits().split() -%}
alter vtrim{{ bit }} dc={{ supply[1] }}
{% endfor -%}
op
let idd_hot = -i(vdd)

* cold, high supply
option temp={{ temperatures[0] }}
op
let idd_cold = -i(vdd)

* each op is a plot of its own: op1 the test condition, op2 hot, op3 cold
let hot_factor = op2.idd_hot / op1.idd_test
let cold_factor = idd_cold / op1.idd_test
let idd_test_ma = op1.idd_test * 1e3
print idd_test_ma hot_factor cold_factor
.endc
.end
