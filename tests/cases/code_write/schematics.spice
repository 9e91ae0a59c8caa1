* slope_ladder
.subckt slope_ladder vss vsw vdd r1 s0
*.PININFO vss:B vsw:I vdd:B r1:B s0:I
XMS0 r1 gate0 vss vss sg13_hv_nmos w=1340u l=0.6u ng=134 m=1
XMI0 in0 vsw s0 vss sg13_hv_nmos w=1.33u l=0.6u ng=1 m=1
XMD0 gate0 in0 vss vss sg13_hv_nmos w=2.67u l=0.6u ng=1 m=1
.ends
* value_ladder
.subckt value_ladder vss vsw vdd vref v0
*.PININFO vss:B vsw:I vdd:B vref:B v0:I
XMS0 vref gate0 vss vss sg13_hv_nmos w=480u l=0.6u ng=48 m=1
XMI0 in0 vsw v0 vss sg13_hv_nmos w=1.33u l=0.6u ng=1 m=1
XMD0 gate0 in0 vss vss sg13_hv_nmos w=2.67u l=0.6u ng=1 m=1
.ends
