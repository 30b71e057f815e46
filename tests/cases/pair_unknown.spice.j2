* pair with a device that no sizes file of the tests has
.subckt pair A B VSS
XMA A B VSS VSS {{ d.MA | device }}
XRA A B VSS {{ d.RA | device }}
XCA A B {{ d.CA | device }}
XMZ B A VSS VSS {{ d.MZ | device }}
.ends pair
