* pair of cells
.subckt pair vdd vss in out
xa vdd vss in out mirror
xb vdd vss out in sense
xc out vss cap_cmim w=10e-6 l=10e-6 m=1
.ends pair
