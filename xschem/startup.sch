v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: kick on vg and vb until Q1 carries its share} 0 -680 0 0 0.5 0.5 {}
C {iopin.sym} 0 -560 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 -60 0 1 {name=p1 lab=vss}
C {iopin.sym} 960 -220 0 0 {name=p2 lab=vg}
C {ipin.sym} 100 -200 0 0 {name=p3 lab=va}
C {iopin.sym} 1240 -220 0 0 {name=p4 lab=vb}
N 0 -560 300 -560 {lab=vdd}
N 300 -560 340 -560 {lab=vdd}
N 340 -560 560 -560 {lab=vdd}
N 560 -560 600 -560 {lab=vdd}
N 0 -60 300 -60 {lab=vss}
N 300 -60 340 -60 {lab=vss}
N 340 -60 860 -60 {lab=vss}
N 860 -60 900 -60 {lab=vss}
N 900 -60 1060 -60 {lab=vss}
N 1060 -60 1100 -60 {lab=vss}
C {hv_pmos.sym} 280 -480 0 0 {name=MS1 model=sg13_hv_pmos spiceprefix=X w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 300 -560 300 -510 {lab=vdd}
N 300 -480 340 -480 {lab=vdd}
N 340 -480 340 -560 {lab=vdd}
N 220 -480 260 -480 {lab=vg}
C {lab_pin.sym} 220 -480 0 0 {name=l1 lab=vg}
N 300 -450 300 -390 {lab=sr}
C {lab_wire.sym} 300 -420 0 0 {name=l2 lab=sr}
T {about 40 nA, so QS wins
once Q1 carries 10%} 20 -530 0 0 0.2 0.2 {}
C {hv_pmos.sym} 280 -360 0 0 {name=MSD model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 300 -360 340 -360 {lab=vdd}
N 340 -360 340 -480 {lab=vdd}
N 260 -360 240 -360 {lab=s}
N 240 -360 240 -300 {lab=s}
N 240 -300 300 -300 {lab=s}
N 300 -330 300 -300 {lab=s}
N 300 -300 300 -250 {lab=s}
N 300 -250 300 -230 {lab=s}
T {diode drop keeps MS1 under
3.3 V drain to source at 3.6 V} 20 -390 0 0 0.2 0.2 {}
C {hbt_npn.sym} 280 -200 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1 selft=0}
N 300 -200 340 -200 {lab=vss}
N 340 -200 340 -60 {lab=vss}
N 300 -170 300 -60 {lab=vss}
N 100 -200 260 -200 {lab=va}
T {one unit, carries half of Q1} 100 -170 0 0 0.2 0.2 {}
C {hv_pmos.sym} 540 -480 0 0 {name=MLD model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 560 -560 560 -510 {lab=vdd}
N 560 -480 600 -480 {lab=vdd}
N 600 -480 600 -560 {lab=vdd}
N 520 -480 500 -480 {lab=lk0}
N 500 -480 500 -430 {lab=lk0}
N 500 -430 560 -430 {lab=lk0}
N 560 -450 560 -430 {lab=lk0}
N 560 -430 560 -420 {lab=lk0}
C {lab_pin.sym} 560 -420 0 1 {name=l3 lab=lk0}
T {diode drop keeps the first leaker
under 3.3 V gate to source at 3.6 V} 640 -530 0 0 0.2 0.2 {}
C {hv_pmos.sym} 540 -340 0 0 {name=ML[0..31] model=sg13_hv_pmos spiceprefix=X w=0.15u l=50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 560 -390 560 -370 {lab=lk[0..31] bus=true}
C {lab_pin.sym} 560 -390 0 0 {name=l4 lab=lk[0..31]}
N 560 -340 600 -340 {lab=vdd}
N 600 -340 600 -480 {lab=vdd}
N 500 -340 520 -340 {lab=vss}
C {lab_pin.sym} 500 -340 0 0 {name=l5 lab=vss}
N 560 -310 560 -290 {lab=lk[1..31],s bus=true}
C {lab_pin.sym} 560 -290 0 1 {name=l6 lab=lk[1..31],s}
T {always-on leakers, 32 in series
from lk0 down to s, each 50 um long,
about 15 nA} 640 -380 0 0 0.2 0.2 {}
C {hv_nmos.sym} 840 -160 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 300 -250 780 -250 {lab=s}
N 780 -250 1000 -250 {lab=s}
C {lab_wire.sym} 420 -250 0 0 {name=l7 lab=s}
N 780 -250 780 -160 {lab=s}
N 780 -160 820 -160 {lab=s}
N 860 -160 900 -160 {lab=vss}
N 900 -160 900 -60 {lab=vss}
N 860 -130 860 -60 {lab=vss}
N 860 -190 860 -220 {lab=vg}
N 860 -220 960 -220 {lab=vg}
T {under 1 uA of kick, gentle enough
for the HBT model at -40 degC} 920 -180 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1040 -160 0 0 {name=MK2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1000 -250 1000 -160 {lab=s}
N 1000 -160 1020 -160 {lab=s}
N 1060 -190 1060 -220 {lab=vb}
N 1060 -220 1240 -220 {lab=vb}
N 1060 -130 1060 -60 {lab=vss}
N 1060 -160 1100 -160 {lab=vss}
N 1100 -160 1100 -60 {lab=vss}
T {sized as MK: while the kick holds it pulls
vb down too, so the OTA steers its whole tail
into x and the start does not wait on the OTA} 1080 -320 0 0 0.2 0.2 {}
