{% import "source.j2" as source with context -%}
* {{ cell }} operating point at mid-scale trim (code {{ trim_code }})

{{ source.supply() }}

{{ source.trim() }}
{{ source.port() }}
{{ source.balun() }}

{{ source.dut() }}

.control
op
* virep hangs from vdd, so i(vdd) already carries the replica current
let idd_ma = -i(vdd) * 1e3
let replica_ua = i(virep) * 1e6
let vout_v = (v(outp) + v(outn)) / 2
print idd_ma replica_ua vout_v
.endc
.end
