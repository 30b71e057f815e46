* pair whose expression is never closed
.subckt pair A B VSS
XMA A B VSS VSS {{ d.MA | device }
.ends pair
