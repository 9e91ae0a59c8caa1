* sense, extracted by Magic
.subckt sense vdd vss in s
X0 vss in s s sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=30u pre_layout=0
X1 net_4_25_97_25 vdd vss rppd l=97.25u w=0.5u
X2 in s vss vss npn13g2 nx=1 selft=0
Cw0 s vdd 1.2e-16
Rfloat0 net_4_25_97_25 0 1e15
.ends sense
