v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_stage: PMOS-input OTA, M6 and M7 level shift onto vg, Miller Cc} -40 -600 0 0 0.5 0.5 {}
C {iopin.sym} -40 -480 0 1 {name=p0 lab=vdd}
C {iopin.sym} -40 80 0 1 {name=p1 lab=vss}
C {ipin.sym} 100 -180 0 0 {name=p2 lab=va}
C {ipin.sym} 650 -180 0 1 {name=p3 lab=vb}
C {iopin.sym} 1100 -100 0 0 {name=p4 lab=vg}
N -40 -480 340 -480 {lab=vdd}
N 340 -480 400 -480 {lab=vdd}
N 400 -480 980 -480 {lab=vdd}
N 980 -480 1020 -480 {lab=vdd}
N -40 80 200 80 {lab=vss}
N 200 80 240 80 {lab=vss}
N 240 80 560 80 {lab=vss}
N 560 80 600 80 {lab=vss}
N 600 80 980 80 {lab=vss}
N 980 80 1020 80 {lab=vss}
C {sg13g2_pr/rppd.sym} 400 -410 0 0 {name=RST w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 -480 400 -440 {lab=vdd}
N 400 -380 400 -350 {lab=mt_s}
C {lab_wire.sym} 400 -365 0 0 {name=l1 lab=mt_s}
T {0.11 V degeneration, gm*Rs near 3,
cuts mismatch and flicker} 500 -460 0 0 0.2 0.2 {}
C {hv_pmos.sym} 420 -320 0 1 {name=MT model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 400 -320 340 -320 {lab=vdd}
N 340 -320 340 -480 {lab=vdd}
N 440 -320 900 -320 {lab=vg}
N 400 -290 400 -250 {lab=tail}
T {one mirror unit, 0.55 uA tail} 460 -350 0 0 0.2 0.2 {}
N 240 -250 400 -250 {lab=tail}
N 400 -250 560 -250 {lab=tail}
N 400 -250 400 -180 {lab=tail}
C {lab_wire.sym} 320 -250 0 0 {name=l2 lab=tail}
C {hv_pmos.sym} 220 -180 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=30u l=10u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u}
N 240 -250 240 -210 {lab=tail}
N 240 -180 400 -180 {lab=tail}
N 100 -180 200 -180 {lab=va}
N 240 -150 240 -80 {lab=n1}
C {lab_wire.sym} 240 -115 0 0 {name=l3 lab=n1}
T {300 um2 for flicker noise and offset,
W/L 3 for headroom at 2.3 V, -40 degC,
bulk on source} -40 -250 0 0 0.2 0.2 {}
C {hv_pmos.sym} 580 -180 0 1 {name=M2 model=sg13_hv_pmos spiceprefix=X w=30u l=10u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u}
N 560 -250 560 -210 {lab=tail}
N 400 -180 560 -180 {lab=tail}
N 600 -180 650 -180 {lab=vb}
N 560 -150 560 -100 {lab=x}
T {matched to M1} 620 -240 0 0 0.2 0.2 {}
C {hv_nmos.sym} 260 -10 0 1 {name=M3 model=sg13_hv_nmos spiceprefix=X w=4u l=30u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 240 -80 240 -40 {lab=n1}
N 240 -80 320 -80 {lab=n1}
N 320 -80 320 -10 {lab=n1}
N 280 -10 320 -10 {lab=n1}
N 240 -10 200 -10 {lab=vss}
N 200 -10 200 80 {lab=vss}
N 240 20 240 80 {lab=vss}
T {120 um2, W/L 0.13: gm well under
the pair's, so its flicker stays small} 60 -70 0 0 0.2 0.2 {}
C {hv_nmos.sym} 540 -10 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=4u l=30u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 320 -10 520 -10 {lab=n1}
N 560 -100 560 -40 {lab=x}
N 560 -10 600 -10 {lab=vss}
N 600 -10 600 80 {lab=vss}
N 560 20 560 80 {lab=vss}
T {matched to M3} 570 30 0 0 0.2 0.2 {}
C {hv_nmos.sym} 960 -10 0 0 {name=M6 model=sg13_hv_nmos spiceprefix=X w=4u l=15u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 560 -100 700 -100 {lab=x}
N 700 -100 740 -100 {lab=x}
N 700 -100 700 -10 {lab=x}
N 700 -10 940 -10 {lab=x}
C {lab_wire.sym} 640 -100 0 0 {name=l4 lab=x}
N 980 -100 980 -40 {lab=vg}
N 980 -10 1020 -10 {lab=vss}
N 1020 -10 1020 80 {lab=vss}
N 980 20 980 80 {lab=vss}
T {twice M3's W/L, so x sits near
Vgs3 at twice M3's current} 1040 -20 0 0 0.2 0.2 {}
C {hv_pmos.sym} 960 -230 0 0 {name=M7 model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 980 -480 980 -260 {lab=vdd}
N 980 -230 1020 -230 {lab=vdd}
N 1020 -230 1020 -480 {lab=vdd}
N 900 -320 900 -230 {lab=vg}
N 900 -230 940 -230 {lab=vg}
N 900 -230 900 -160 {lab=vg}
N 900 -160 980 -160 {lab=vg}
N 980 -200 980 -160 {lab=vg}
N 980 -160 980 -100 {lab=vg}
N 980 -100 1100 -100 {lab=vg}
T {no degeneration, so gm7 near gm6
and the tail loop stays under 1} 1040 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 -130 2 1 {name=CC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 740 -160 900 -160 {lab=vg}
T {about 2 pF Miller capacitor} 760 -220 0 0 0.2 0.2 {}
N 1020 -480 1220 -480 {lab=vdd}
N 1220 -480 1240 -480 {lab=vdd}
N 1240 -480 1300 -480 {lab=vdd}
N 1300 -480 1580 -480 {lab=vdd}
N 1580 -480 1610 -480 {lab=vdd}
N 1610 -480 1700 -480 {lab=vdd}
N 1700 -480 1730 -480 {lab=vdd}
N 1020 80 1200 80 {lab=vss}
N 1200 80 1230 80 {lab=vss}
N 1230 80 1300 80 {lab=vss}
N 1300 80 1330 80 {lab=vss}
N 1330 80 1440 80 {lab=vss}
N 1440 80 1470 80 {lab=vss}
N 1470 80 1580 80 {lab=vss}
T {supply-ramp follower: holds x and vg still while vdd rises} 1160 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -400 0 0 {name=CN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 1300 -370 1300 -150 {lab=nc}
N 1300 -150 1300 -100 {lab=nc}
N 1300 -100 1300 -70 {lab=nc}
N 1300 -70 1300 -40 {lab=nc}
C {lab_wire.sym} 1300 -250 0 0 {name=l5 lab=nc}
T {equal to Cc: while vdd rises its current runs through
MP1 and MC1, which mirror it into vg and out of x} 1320 -520 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1180 -10 0 0 {name=MC3 model=sg13_hv_nmos spiceprefix=X w=1u l=30u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1160 -10 0 0 {name=l6 lab=n1}
N 1200 -40 1200 -150 {lab=nc}
N 1200 -150 1300 -150 {lab=nc}
N 1200 20 1200 80 {lab=vss}
N 1200 -10 1230 -10 {lab=vss}
N 1230 -10 1230 80 {lab=vss}
T {bleed from n1, about a quarter of M3:
swallows slow ramps, empties nc in a few us} 1020 -200 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1280 -10 0 0 {name=MC1 model=sg13_hv_nmos spiceprefix=X w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 1260 -10 1260 -70 {lab=nc}
N 1260 -70 1300 -70 {lab=nc}
N 1300 20 1300 80 {lab=vss}
N 1300 -10 1330 -10 {lab=vss}
N 1330 -10 1330 80 {lab=vss}
C {hv_nmos.sym} 1420 -10 0 0 {name=MC2 model=sg13_hv_nmos spiceprefix=X w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 1300 -100 1400 -100 {lab=nc}
N 1400 -100 1400 -10 {lab=nc}
N 1440 -40 1440 -70 {lab=x}
C {lab_pin.sym} 1440 -70 0 1 {name=l7 lab=x}
N 1440 20 1440 80 {lab=vss}
N 1440 -10 1470 -10 {lab=vss}
N 1470 -10 1470 80 {lab=vss}
T {takes Cc's ramp current out of x,
off once vdd is still} 1360 30 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1560 -300 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1580 -480 1580 -330 {lab=vdd}
N 1580 -270 1580 -230 {lab=pd}
N 1540 -300 1520 -300 {lab=pd}
N 1520 -300 1520 -230 {lab=pd}
N 1520 -230 1580 -230 {lab=pd}
N 1580 -300 1610 -300 {lab=vdd}
N 1610 -300 1610 -480 {lab=vdd}
C {lab_wire.sym} 1550 -230 0 0 {name=l8 lab=pd}
C {hv_pmos.sym} 1680 -300 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1700 -480 1700 -330 {lab=vdd}
N 1660 -300 1640 -300 {lab=pd}
N 1640 -300 1640 -230 {lab=pd}
N 1580 -230 1640 -230 {lab=pd}
N 1700 -270 1700 -200 {lab=vg}
C {lab_pin.sym} 1700 -200 0 1 {name=l9 lab=vg}
N 1700 -300 1730 -300 {lab=vdd}
N 1730 -300 1730 -480 {lab=vdd}
T {feeds vg the charge that Cc and the mirror
gates need, so vg follows vdd} 1620 -160 0 0 0.2 0.2 {}
N 1300 -430 1300 -450 {lab=pd}
N 1300 -450 1520 -450 {lab=pd}
N 1520 -450 1520 -300 {lab=pd}
C {hv_pmos.sym} 1200 -400 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=0.5u l=25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1220 -480 1220 -430 {lab=vdd}
N 1220 -400 1240 -400 {lab=vdd}
N 1240 -400 1240 -480 {lab=vdd}
N 1220 -370 1260 -370 {lab=pd}
N 1260 -370 1260 -450 {lab=pd}
N 1260 -450 1300 -450 {lab=pd}
N 1180 -400 1160 -400 {lab=vg}
C {lab_pin.sym} 1160 -400 0 0 {name=l11 lab=vg}
T {weak mirror unit: holds pd at vdd while
vdd is still, gives way to ramps over 50 nA} 900 -420 0 0 0.2 0.2 {}
