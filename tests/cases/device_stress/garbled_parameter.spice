.subckt bad vdd vss in
XM1 in in vss vss sg13_hv_nmos w=1u l 1u
.ends
