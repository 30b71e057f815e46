* pair with MA placed twice
.subckt pair A B VSS
XMA A B VSS VSS {{ d.MA | device }}
XMA2 B A VSS VSS {{ d.MA | device }}
XRA A B VSS {{ d.RA | device }}
XCA A B {{ d.CA | device }}
.ends pair
