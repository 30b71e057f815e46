* rppd: the load and bias resistors of osi_lna at 0.1 V
* The test puts the resistor corner library and .temp ahead of this body.

vload a 0 0.1
xload a 0 0 rppd w=2u l=5.1u
vbias b 0 0.1
xbias b 0 0 rppd w=0.5u l=19u

.control
op
let rload = -0.1 / i(vload)
let rbias = -0.1 / i(vbias)
print rload rbias
.endc
.end
