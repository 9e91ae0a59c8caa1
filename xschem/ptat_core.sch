v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_core: Dulmera PTAT core, Q1 2 units, Q2 16 units, mirrors MA MB MC MD} -400 -1020 0 0 0.5 0.5 {}
T {RSA0 to RSD1, one under each mirror unit: 0.11 V degeneration, gm*Rs near 3, cuts mismatch and flicker} 0 -870 0 0 0.2 0.2 {}
T {MA0, MA1: 2u/10u, long L for matching,
1.1 uA per branch in two units} 30 -525 0 0 0.18 0.18 {}
T {MB0, MB1: 2u/10u, same unit as MA} 1510 -525 0 0 0.18 0.18 {}
T {MC0: 2u/10u, half branch current
for Q3} 2570 -525 0 0 0.18 0.18 {}
T {MD0, MD1: 2u/10u, output copy
of the branch current} 2830 -525 0 0 0.18 0.18 {}
T {Q1_0, Q1_1: 2 units so the
10% IS draw averages} -65 -205 0 0 0.18 0.18 {}
T {R2A_0 to R2A_19, 20 units in series:
VBE/R2 sets the CTAT share, 0.94 MOhm} 300 260 0 0 0.18 0.18 {}
T {Q2[15:0]: 16 units,
ratio 8 to Q1} 1265 -275 0 1 0.18 0.18 {}
T {R1F_0, R1F_1: R1 fixed part, 97 kOhm,
puts the lowest TC at mid code} 1150 90 0 0 0.18 0.18 {}
T {R2B_0 to R2B_19, 20 units in series:
matched to R2A} 1780 260 0 0 0.18 0.18 {}
C {iopin.sym} -400 -800 0 1 {name=p0 lab=vdd}
C {iopin.sym} -400 400 0 1 {name=p1 lab=vss}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=vg}
C {iopin.sym} 940 -380 0 0 {name=p3 lab=va}
C {iopin.sym} 2420 -380 0 0 {name=p4 lab=vb}
C {iopin.sym} 2640 -380 0 0 {name=p5 lab=vc}
C {iopin.sym} 1260 60 0 0 {name=p6 lab=r1}
C {opin.sym} 3300 -380 0 0 {name=p7 lab=vout}
N -400 -800 3240 -800 {lab=vdd}
N -400 400 3200 400 {lab=vss}
N -400 -460 3040 -460 {lab=vg}
C {sg13g2_pr/rppd.sym} 20 -660 0 0 {name=RSA0 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {hv_pmos.sym} 0 -540 0 0 {name=MA0 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 20 -800 20 -690 {lab=vdd}
N 20 -630 20 -570 {lab=#net1}
N 20 -540 180 -540 {lab=vdd}
N 180 -540 180 -800 {lab=vdd}
N -20 -540 -20 -460 {lab=vg}
N 20 -510 20 -380 {lab=va}
C {sg13g2_pr/rppd.sym} 280 -660 0 0 {name=RSA1 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {hv_pmos.sym} 260 -540 0 0 {name=MA1 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 280 -800 280 -690 {lab=vdd}
N 280 -630 280 -570 {lab=#net2}
N 280 -540 440 -540 {lab=vdd}
N 440 -540 440 -800 {lab=vdd}
N 240 -540 240 -460 {lab=vg}
N 280 -510 280 -380 {lab=va}
C {sg13g2_pr/rppd.sym} 1500 -660 0 0 {name=RSB0 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {hv_pmos.sym} 1480 -540 0 0 {name=MB0 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1500 -800 1500 -690 {lab=vdd}
N 1500 -630 1500 -570 {lab=#net3}
N 1500 -540 1660 -540 {lab=vdd}
N 1660 -540 1660 -800 {lab=vdd}
N 1460 -540 1460 -460 {lab=vg}
N 1500 -510 1500 -380 {lab=vb}
C {sg13g2_pr/rppd.sym} 1760 -660 0 0 {name=RSB1 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {hv_pmos.sym} 1740 -540 0 0 {name=MB1 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1760 -800 1760 -690 {lab=vdd}
N 1760 -630 1760 -570 {lab=#net4}
N 1760 -540 1920 -540 {lab=vdd}
N 1920 -540 1920 -800 {lab=vdd}
N 1720 -540 1720 -460 {lab=vg}
N 1760 -510 1760 -380 {lab=vb}
C {sg13g2_pr/rppd.sym} 2560 -660 0 0 {name=RSC0 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {hv_pmos.sym} 2540 -540 0 0 {name=MC0 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 2560 -800 2560 -690 {lab=vdd}
N 2560 -630 2560 -570 {lab=#net5}
N 2560 -540 2720 -540 {lab=vdd}
N 2720 -540 2720 -800 {lab=vdd}
N 2520 -540 2520 -460 {lab=vg}
N 2560 -510 2560 -380 {lab=vc}
N 2560 -380 2640 -380 {lab=vc}
C {sg13g2_pr/rppd.sym} 2820 -660 0 0 {name=RSD0 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {hv_pmos.sym} 2800 -540 0 0 {name=MD0 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 2820 -800 2820 -690 {lab=vdd}
N 2820 -630 2820 -570 {lab=#net6}
N 2820 -540 2980 -540 {lab=vdd}
N 2980 -540 2980 -800 {lab=vdd}
N 2780 -540 2780 -460 {lab=vg}
N 2820 -510 2820 -380 {lab=vout}
C {sg13g2_pr/rppd.sym} 3080 -660 0 0 {name=RSD1 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {hv_pmos.sym} 3060 -540 0 0 {name=MD1 model=sg13_hv_pmos spiceprefix=X w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 3080 -800 3080 -690 {lab=vdd}
N 3080 -630 3080 -570 {lab=#net7}
N 3080 -540 3240 -540 {lab=vdd}
N 3240 -540 3240 -800 {lab=vdd}
N 3040 -540 3040 -460 {lab=vg}
N 3080 -510 3080 -380 {lab=vout}
N -80 -380 940 -380 {lab=va}
C {hbt_npn.sym} -100 -260 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1 selft=0}
N -80 -380 -80 -290 {lab=va}
N -120 -260 -120 -320 {lab=va}
N -120 -320 -80 -320 {lab=va}
N -80 -260 -80 -230 {lab=vss}
N -80 -230 -80 400 {lab=vss}
C {hbt_npn.sym} 140 -260 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1 selft=0}
N 160 -380 160 -290 {lab=va}
N 120 -260 120 -320 {lab=va}
N 120 -320 160 -320 {lab=va}
N 160 -260 160 -230 {lab=vss}
N 160 -230 160 400 {lab=vss}
N 360 -380 360 -330 {lab=va}
C {sg13g2_pr/rppd.sym} 360 -300 0 0 {name=R2A_0 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 -270 360 -250 {lab=#net8}
C {sg13g2_pr/rppd.sym} 360 -220 0 0 {name=R2A_1 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 -190 360 -170 {lab=#net9}
C {sg13g2_pr/rppd.sym} 360 -140 0 0 {name=R2A_2 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 -110 360 -90 {lab=#net10}
C {sg13g2_pr/rppd.sym} 360 -60 0 0 {name=R2A_3 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 -30 360 -10 {lab=#net11}
C {sg13g2_pr/rppd.sym} 360 20 0 0 {name=R2A_4 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 50 360 70 {lab=#net12}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=R2A_5 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 130 360 150 {lab=#net13}
C {sg13g2_pr/rppd.sym} 360 180 0 0 {name=R2A_6 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 210 360 240 {lab=#net14}
N 360 240 520 240 {lab=#net14}
N 520 240 520 210 {lab=#net14}
C {sg13g2_pr/rppd.sym} 520 180 2 1 {name=R2A_7 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 150 520 130 {lab=#net15}
C {sg13g2_pr/rppd.sym} 520 100 2 1 {name=R2A_8 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 70 520 50 {lab=#net16}
C {sg13g2_pr/rppd.sym} 520 20 2 1 {name=R2A_9 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 -10 520 -30 {lab=#net17}
C {sg13g2_pr/rppd.sym} 520 -60 2 1 {name=R2A_10 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 -90 520 -110 {lab=#net18}
C {sg13g2_pr/rppd.sym} 520 -140 2 1 {name=R2A_11 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 -170 520 -190 {lab=#net19}
C {sg13g2_pr/rppd.sym} 520 -220 2 1 {name=R2A_12 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 -250 520 -280 {lab=#net20}
N 520 -280 680 -280 {lab=#net20}
N 680 -280 680 -250 {lab=#net20}
C {sg13g2_pr/rppd.sym} 680 -220 0 0 {name=R2A_13 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 -190 680 -170 {lab=#net21}
C {sg13g2_pr/rppd.sym} 680 -140 0 0 {name=R2A_14 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 -110 680 -90 {lab=#net22}
C {sg13g2_pr/rppd.sym} 680 -60 0 0 {name=R2A_15 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 -30 680 -10 {lab=#net23}
C {sg13g2_pr/rppd.sym} 680 20 0 0 {name=R2A_16 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 50 680 70 {lab=#net24}
C {sg13g2_pr/rppd.sym} 680 100 0 0 {name=R2A_17 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 130 680 150 {lab=#net25}
C {sg13g2_pr/rppd.sym} 680 180 0 0 {name=R2A_18 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 210 680 230 {lab=#net26}
C {sg13g2_pr/rppd.sym} 680 260 0 0 {name=R2A_19 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 680 290 680 400 {lab=vss}
N 1320 -380 2420 -380 {lab=vb}
C {hbt_npn.sym} 1300 -260 0 0 {name=Q2[15:0] model=npn13G2 spiceprefix=X Nx=1 selft=0}
N 1320 -380 1320 -290 {lab=vb}
N 1280 -260 1280 -320 {lab=vb}
N 1280 -320 1320 -320 {lab=vb}
N 1320 -260 1440 -260 {lab=vss}
T {sub} 1400 -275 0 0 0.15 0.15 {}
N 1440 -260 1440 400 {lab=vss}
N 1320 -230 1320 -170 {lab=e2}
N 1320 -170 1220 -170 {lab=e2}
N 1220 -170 1220 -130 {lab=e2}
C {lab_wire.sym} 1270 -170 0 0 {name=l1 lab=e2}
C {sg13g2_pr/rppd.sym} 1220 -100 0 0 {name=R1F_0 w=0.5e-6 l=94.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1220 -70 1220 -50 {lab=#net27}
C {sg13g2_pr/rppd.sym} 1220 -20 0 0 {name=R1F_1 w=0.5e-6 l=94.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1220 10 1220 60 {lab=r1}
N 1220 60 1260 60 {lab=r1}
N 1840 -380 1840 -330 {lab=vb}
C {sg13g2_pr/rppd.sym} 1840 -300 0 0 {name=R2B_0 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1840 -270 1840 -250 {lab=#net28}
C {sg13g2_pr/rppd.sym} 1840 -220 0 0 {name=R2B_1 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1840 -190 1840 -170 {lab=#net29}
C {sg13g2_pr/rppd.sym} 1840 -140 0 0 {name=R2B_2 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1840 -110 1840 -90 {lab=#net30}
C {sg13g2_pr/rppd.sym} 1840 -60 0 0 {name=R2B_3 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1840 -30 1840 -10 {lab=#net31}
C {sg13g2_pr/rppd.sym} 1840 20 0 0 {name=R2B_4 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1840 50 1840 70 {lab=#net32}
C {sg13g2_pr/rppd.sym} 1840 100 0 0 {name=R2B_5 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1840 130 1840 150 {lab=#net33}
C {sg13g2_pr/rppd.sym} 1840 180 0 0 {name=R2B_6 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1840 210 1840 240 {lab=#net34}
N 1840 240 2000 240 {lab=#net34}
N 2000 240 2000 210 {lab=#net34}
C {sg13g2_pr/rppd.sym} 2000 180 2 1 {name=R2B_7 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 150 2000 130 {lab=#net35}
C {sg13g2_pr/rppd.sym} 2000 100 2 1 {name=R2B_8 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 70 2000 50 {lab=#net36}
C {sg13g2_pr/rppd.sym} 2000 20 2 1 {name=R2B_9 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 -10 2000 -30 {lab=#net37}
C {sg13g2_pr/rppd.sym} 2000 -60 2 1 {name=R2B_10 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 -90 2000 -110 {lab=#net38}
C {sg13g2_pr/rppd.sym} 2000 -140 2 1 {name=R2B_11 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 -170 2000 -190 {lab=#net39}
C {sg13g2_pr/rppd.sym} 2000 -220 2 1 {name=R2B_12 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 -250 2000 -280 {lab=#net40}
N 2000 -280 2160 -280 {lab=#net40}
N 2160 -280 2160 -250 {lab=#net40}
C {sg13g2_pr/rppd.sym} 2160 -220 0 0 {name=R2B_13 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2160 -190 2160 -170 {lab=#net41}
C {sg13g2_pr/rppd.sym} 2160 -140 0 0 {name=R2B_14 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2160 -110 2160 -90 {lab=#net42}
C {sg13g2_pr/rppd.sym} 2160 -60 0 0 {name=R2B_15 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2160 -30 2160 -10 {lab=#net43}
C {sg13g2_pr/rppd.sym} 2160 20 0 0 {name=R2B_16 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2160 50 2160 70 {lab=#net44}
C {sg13g2_pr/rppd.sym} 2160 100 0 0 {name=R2B_17 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2160 130 2160 150 {lab=#net45}
C {sg13g2_pr/rppd.sym} 2160 180 0 0 {name=R2B_18 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2160 210 2160 230 {lab=#net46}
C {sg13g2_pr/rppd.sym} 2160 260 0 0 {name=R2B_19 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2160 290 2160 400 {lab=vss}
N 2820 -380 3300 -380 {lab=vout}
