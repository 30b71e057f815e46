{% import "source.j2" as source with context -%}
* {{ cell }} operating point at the calibrated trim code

{{ source.supply() }}

{{ source.trim(0, calibrated=true) }}
{{ source.port() }}
{{ source.balun() }}

{{ source.dut() }}

.control
{{ source.calibrate(measure=true) }}

* the block at the deck's own temperature and supply; virep hangs from vdd, so i(vdd) carries the replica current
op
let idd_ma = -i(vdd) * 1e3
let vout_v = (v(outp) + v(outn)) / 2

* the code, and the replica current that the calibration held above its target, in LSB from the end points
let trim_code = {% for bit in range(trim_bits) %}{{ "" if loop.first else " + " }}{{ 2 ** bit }} * $trim_bit{{ bit }}{% endfor %}
let replica_ua = $replica_held * 1e6
let step_ua = ($replica_top - $replica_bottom) * 1e6 / {{ 2 ** trim_bits - 1 }}
let bias_err_lsb = (replica_ua - {{ target_ua }}) / step_ua
print idd_ma vout_v trim_code replica_ua bias_err_lsb
.endc
.end
