v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {curvature: Dulmera T ln T correction, Q3 on a flat current, R3A and R3B} -160 -520 0 0 0.5 0.5 {}
T {R3A_0 to R3A_14, 15 units in series:
R2/(eta-1), 0.70 MOhm} -60 200 0 0 0.18 0.18 {}
T {R3B_0 to R3B_14, 15 units in series:
matched to R3A} 900 270 0 0 0.18 0.18 {}
T {Q3_0, Q3_1: 2 units like Q1,
flat current from MC} 370 330 0 1 0.18 0.18 {}
C {iopin.sym} -160 480 0 1 {name=p0 lab=vss}
C {iopin.sym} -160 -320 0 1 {name=p1 lab=va}
C {iopin.sym} 1120 -320 0 0 {name=p2 lab=vb}
C {iopin.sym} 860 240 0 0 {name=p3 lab=vc}
N -160 480 720 480 {lab=vss}
N 320 240 860 240 {lab=vc}
N -160 -320 0 -320 {lab=va}
N 0 -320 0 -250 {lab=va}
C {sg13g2_pr/rppd.sym} 0 -220 0 0 {name=R3A_0 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -190 0 -170 {lab=#net1}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=R3A_1 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -110 0 -90 {lab=#net2}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R3A_2 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -30 0 -10 {lab=#net3}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R3A_3 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 50 0 70 {lab=#net4}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R3A_4 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 130 0 160 {lab=#net5}
N 0 160 160 160 {lab=#net5}
N 160 160 160 130 {lab=#net5}
C {sg13g2_pr/rppd.sym} 160 100 2 1 {name=R3A_5 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 160 70 160 50 {lab=#net6}
C {sg13g2_pr/rppd.sym} 160 20 2 1 {name=R3A_6 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 160 -10 160 -30 {lab=#net7}
C {sg13g2_pr/rppd.sym} 160 -60 2 1 {name=R3A_7 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 160 -90 160 -110 {lab=#net8}
C {sg13g2_pr/rppd.sym} 160 -140 2 1 {name=R3A_8 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 160 -170 160 -190 {lab=#net9}
C {sg13g2_pr/rppd.sym} 160 -220 2 1 {name=R3A_9 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 160 -250 160 -280 {lab=#net10}
N 160 -280 320 -280 {lab=#net10}
N 320 -280 320 -250 {lab=#net10}
C {sg13g2_pr/rppd.sym} 320 -220 0 0 {name=R3A_10 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 320 -190 320 -170 {lab=#net11}
C {sg13g2_pr/rppd.sym} 320 -140 0 0 {name=R3A_11 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 320 -110 320 -90 {lab=#net12}
C {sg13g2_pr/rppd.sym} 320 -60 0 0 {name=R3A_12 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 320 -30 320 -10 {lab=#net13}
C {sg13g2_pr/rppd.sym} 320 20 0 0 {name=R3A_13 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 320 50 320 70 {lab=#net14}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=R3A_14 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 320 130 320 240 {lab=vc}
N 1120 -320 960 -320 {lab=vb}
N 960 -320 960 -250 {lab=vb}
C {sg13g2_pr/rppd.sym} 960 -220 0 0 {name=R3B_0 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 -190 960 -170 {lab=#net15}
C {sg13g2_pr/rppd.sym} 960 -140 0 0 {name=R3B_1 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 -110 960 -90 {lab=#net16}
C {sg13g2_pr/rppd.sym} 960 -60 0 0 {name=R3B_2 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 -30 960 -10 {lab=#net17}
C {sg13g2_pr/rppd.sym} 960 20 0 0 {name=R3B_3 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 50 960 70 {lab=#net18}
C {sg13g2_pr/rppd.sym} 960 100 0 0 {name=R3B_4 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 130 960 160 {lab=#net19}
N 960 160 800 160 {lab=#net19}
N 800 160 800 130 {lab=#net19}
C {sg13g2_pr/rppd.sym} 800 100 2 1 {name=R3B_5 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 800 70 800 50 {lab=#net20}
C {sg13g2_pr/rppd.sym} 800 20 2 1 {name=R3B_6 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 800 -10 800 -30 {lab=#net21}
C {sg13g2_pr/rppd.sym} 800 -60 2 1 {name=R3B_7 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 800 -90 800 -110 {lab=#net22}
C {sg13g2_pr/rppd.sym} 800 -140 2 1 {name=R3B_8 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 800 -170 800 -190 {lab=#net23}
C {sg13g2_pr/rppd.sym} 800 -220 2 1 {name=R3B_9 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 800 -250 800 -280 {lab=#net24}
N 800 -280 640 -280 {lab=#net24}
N 640 -280 640 -250 {lab=#net24}
C {sg13g2_pr/rppd.sym} 640 -220 0 0 {name=R3B_10 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 640 -190 640 -170 {lab=#net25}
C {sg13g2_pr/rppd.sym} 640 -140 0 0 {name=R3B_11 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 640 -110 640 -90 {lab=#net26}
C {sg13g2_pr/rppd.sym} 640 -60 0 0 {name=R3B_12 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 640 -30 640 -10 {lab=#net27}
C {sg13g2_pr/rppd.sym} 640 20 0 0 {name=R3B_13 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 640 50 640 70 {lab=#net28}
C {sg13g2_pr/rppd.sym} 640 100 0 0 {name=R3B_14 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 640 130 640 240 {lab=vc}
C {hbt_npn.sym} 400 340 0 0 {name=Q3_0 model=npn13G2 spiceprefix=X Nx=1 selft=0}
N 420 240 420 310 {lab=vc}
N 380 340 380 280 {lab=vc}
N 380 280 420 280 {lab=vc}
N 420 340 420 370 {lab=vss}
N 420 370 420 480 {lab=vss}
C {hbt_npn.sym} 540 340 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx=1 selft=0}
N 560 240 560 310 {lab=vc}
N 520 340 520 280 {lab=vc}
N 520 280 560 280 {lab=vc}
N 560 340 560 370 {lab=vss}
N 560 370 560 480 {lab=vss}
