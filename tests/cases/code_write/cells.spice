* The cells of bench code_write
* ptat_core, extracted by the project
.subckt ptat_core vdd vss vg va vb vc r1 vout
X1 e2 r1 vss rppd l=94.2u w=0.5u
.ends ptat_core

* slope_ladder
.subckt slope_ladder vss vsw vdd r1 s0
XMS0 r1 gate0 vss vss sg13_hv_nmos w=1340u   l=0.6u ng=134 m=1
XMI0 in0 vsw s0 vss sg13_hv_nmos w=1.33u l=0.6u ng=1 m=1
XMD0 gate0 in0 vss vss sg13_hv_nmos w=2.67u l=0.6u ng=1 m=1
.ends slope_ladder

* value_ladder, drawn without a label on its switch gate
.subckt value_ladder vss vsw vdd vref v0
X0 vref net_12_4 vss vss sg13_hv_nmos w=480u l=0.6u
X1 net_3_1 vsw v0 vss sg13_hv_nmos w=1.33u l=0.6u
X2 net_12_4 net_3_1 vss vss sg13_hv_nmos w=2.67u l=0.6u
.ends value_ladder
