* osi_lna supply current as the sum of the currents into every VDD and IREP terminal, at code 8 unless the test sets another

* IREP straight on the supply, inputs held at the balun's centre-tap potential
vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vinp inp 0 0
vinn inn 0 0

xdut inp inn outp outn trim0 trim1 trim2 trim3 vdd vdd 0 osi_lna

* the test puts one ammeter into each VDD and IREP terminal of the netlist
* and prints their sum as branches_ma
.control
op
.endc
.end
