.subckt bad vdd vss in
xz in vss nothing
.ends
