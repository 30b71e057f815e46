* pair: one device of each kind
* from {{ sizes_path }}
.subckt pair A B VSS
XMA A B VSS VSS {{ d.MA | device }}
XRA A B VSS {{ d.RA | device }}
XCA A B {{ d.CA | device }}
.ends pair
