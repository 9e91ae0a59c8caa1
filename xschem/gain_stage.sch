v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_stage: PMOS-input OTA, M6 and M7 level shift onto vg, Cc on the OTA output} -40 -600 0 0 0.5 0.5 {}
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
N 700 -100 700 -10 {lab=x}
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
N 700 -10 820 -10 {lab=x}
N 820 -10 940 -10 {lab=x}
N 600 80 820 80 {lab=vss}
N 820 80 980 80 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 30 0 0 {name=CC model=cap_cmim w=54.8e-6 l=54.8e-6 m=1 spiceprefix=X}
N 820 -10 820 0 {lab=x}
N 820 60 820 80 {lab=vss}
T {4.5 pF to vss sets the dominant pole at x.
Nothing ties vg to x, so vg follows vdd and a
supply ramp or ripple reaches neither} 840 10 0 0 0.2 0.2 {}
C {iopin.sym} 660 -10 0 1 {name=p5 lab=x}
N 660 -10 700 -10 {lab=x}
