* osi_lna small-signal gain at mid-scale trim (code 8)

vdd vdd 0 {vdd}
virep vdd irep 0

* trim word 1000
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* off-chip centre-tapped balun, 50 ohm port to 100 ohm differential, centre tap on ground
vsrc src 0 dc 0 ac 1
rsrc src port 50
ebalp inpx 0 port 0 0.70710678
ebaln innx 0 port 0 -0.70710678
vsensp inpx inp 0
vsensn innx inn 0
fbalp port 0 vsensp 0.70710678
fbaln port 0 vsensn -0.70710678

xdut inp inn outp outn trim0 trim1 trim2 trim3 irep vdd 0 osi_lna
cload1 outp 0 20f
cload2 outn 0 20f

.control
ac lin 551 0.5g 6g
let gain = db(v(outp, outn) / v(inp, inn))
meas ac gain_db find gain at=2g
meas ac gain_2g7 find gain at=2.7g
let flat_db = abs(gain_2g7 - gain_db)
let drift = abs(gain - gain_db)
meas ac flat_wide_db max drift from=2g to=4.5g
print flat_db
.endc
.end
