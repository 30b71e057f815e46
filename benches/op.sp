* osi_lna operating point at mid-scale trim (code 8)

* supply, and IREP through its ammeter
vdd vdd 0 {vdd}
virep vdd irep 0

* trim word 1000
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

* off-chip centre-tapped balun, 50 ohm port to 100 ohm differential, centre tap on ground
vsrc src 0 dc 0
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
op
* virep hangs from vdd, so i(vdd) already carries the replica current
let idd_ma = -i(vdd) * 1e3
let replica_ua = i(virep) * 1e6
let vout_v = (v(outp) + v(outn)) / 2
print idd_ma replica_ua vout_v
.endc
.end
