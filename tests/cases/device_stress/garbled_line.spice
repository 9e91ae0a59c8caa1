.subckt bad vdd vss in
M1 in in vss vss nmos w=1u l=1u
.ends
