{% import "source.j2" as source with context -%}
* {{ cell }} small-signal gain at the calibrated trim code

{{ source.supply() }}

{{ source.trim(0, calibrated=true) }}
{{ source.port("dc 0 ac 1") }}
{{ source.balun() }}

{{ source.dut() }}

.control
{{ source.calibrate() }}

ac lin {{ ac.points }} {{ ac.start | g }} {{ ac.stop | g }}
let gain = db(v(outp, outn) / v(inp, inn))
meas ac gain_db find gain at=2g
meas ac gain_2g7 find gain at=2.7g
let flat_db = abs(gain_2g7 - gain_db)
let drift = abs(gain - gain_db)
meas ac flat_wide_db max drift from=2g to=4.5g
print flat_db
.endc
.end
