* microns, extracted with lengths in microns and no unit
.subckt microns vss in out
X0 out in vss vss sg13_hv_nmos ad=0.68 pd=4.68 as=0.68 ps=4.68 w=2 l=0.45
.ends microns
