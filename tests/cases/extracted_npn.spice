* core, extracted by Magic
.subckt core vss va vb vdd
X0 va net_1 vss rppd l=91u w=0.5u
X1 va va vss vss npn13g2 nx=1
X2 vb vb e2 vss npn13G2 nx=1
X3 vss vss vss vss npn13g2 nx=1
X4 vss vss vss rppd l=91u w=0.5u
X5 vdd vdd vss rppd l=97.25u w=0.5u
X6 vdd vdd vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
C0 va vss 1.5f
.ends core
