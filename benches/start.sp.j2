{% import "source.j2" as source with context -%}
* {{ cell }} start-up of the reference from its zero state, at the calibrated trim code

{{ source.supply() }}

{{ source.trim(0, calibrated=true) }}
{{ source.port() }}
{{ source.balun() }}

{{ source.dut() }}

.control
{{ source.calibrate() }}

* operating point at the deck's own temperature and supply
op
let idd = -i(vdd)
set idd_op = $&idd

* power-up from zero
* uic starts every node at 0 V, so the reference starts from its zero state. The supply and the set bits get
* a PWL ramp beside their DC values, and ngspice keeps the DC values for any operating point.
alter @vdd[pwl] = [ 0 0 {{ start.ramp_s | g }} $deck_vdd ]
{% for bit in range(trim_bits) -%}
let level = $trim_bit{{ bit }} * $deck_vdd
alter @vtrim{{ bit }}[pwl] = [ 0 0 {{ start.ramp_s | g }} $&level ]
{% endfor -%}
tran {{ start.step_s | g }} {{ start.stop_s | g }} 0 {{ start.step_s | g }} uic
meas tran ivdd_on find i(vdd) at={{ start.read_s | g }}

let on_ratio = -ivdd_on / $idd_op
let idd_op_ma = $idd_op * 1e3
let idd_on_ma = -ivdd_on * 1e3
print on_ratio idd_op_ma idd_on_ma
.endc
.end
