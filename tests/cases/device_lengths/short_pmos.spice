* short_pmos, extracted by Magic
.subckt short_pmos vdd vss in out
X0 out in vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
.ends short_pmos
