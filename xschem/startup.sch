v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: kick on vg and x until Q1 carries its share} 0 -680 0 0 0.5 0.5 {}
C {iopin.sym} 0 -560 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 -60 0 1 {name=p1 lab=vss}
C {iopin.sym} 960 -220 0 0 {name=p2 lab=vg}
C {ipin.sym} 100 -200 0 0 {name=p3 lab=va}
C {iopin.sym} 1440 -220 0 0 {name=p4 lab=x}
N 0 -560 300 -560 {lab=vdd}
N 300 -560 340 -560 {lab=vdd}
N 340 -560 420 -560 {lab=vdd}
N 420 -560 700 -560 {lab=vdd}
N 700 -560 740 -560 {lab=vdd}
N 740 -560 1200 -560 {lab=vdd}
N 1200 -560 1240 -560 {lab=vdd}
N 1240 -560 1340 -560 {lab=vdd}
N 1340 -560 1380 -560 {lab=vdd}
N 1380 -560 1480 -560 {lab=vdd}
N 1480 -560 1520 -560 {lab=vdd}
N 0 -60 300 -60 {lab=vss}
N 300 -60 340 -60 {lab=vss}
N 340 -60 520 -60 {lab=vss}
N 520 -60 560 -60 {lab=vss}
N 560 -60 760 -60 {lab=vss}
N 760 -60 800 -60 {lab=vss}
N 800 -60 900 -60 {lab=vss}
N 900 -60 940 -60 {lab=vss}
N 940 -60 1060 -60 {lab=vss}
N 1060 -60 1100 -60 {lab=vss}
N 300 -250 420 -250 {lab=s}
N 420 -250 520 -250 {lab=s}
N 520 -250 760 -250 {lab=s}
N 760 -250 860 -250 {lab=s}
N 860 -250 1020 -250 {lab=s}
C {lab_wire.sym} 640 -250 0 0 {name=l1 lab=s}
C {hv_pmos.sym} 280 -480 0 0 {name=MS1 model=sg13_hv_pmos spiceprefix=X w=0.15u l=45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 300 -560 300 -510 {lab=vdd}
N 300 -480 340 -480 {lab=vdd}
N 340 -480 340 -560 {lab=vdd}
N 220 -480 260 -480 {lab=vg}
C {lab_pin.sym} 220 -480 0 0 {name=l2 lab=vg}
N 300 -450 300 -300 {lab=s}
N 300 -300 300 -250 {lab=s}
N 300 -250 300 -230 {lab=s}
T {drain straight on s, which MKD holds low, so no
node of the sense floats while vg swings} 20 -400 0 0 0.2 0.2 {}
C {hbt_npn.sym} 280 -200 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1 selft=0}
N 300 -200 340 -200 {lab=vss}
N 340 -200 340 -60 {lab=vss}
N 300 -170 300 -60 {lab=vss}
N 100 -200 260 -200 {lab=va}
T {one unit, carries half of Q1} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -330 0 0 {name=CS model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 420 -560 420 -360 {lab=vdd}
N 420 -300 420 -250 {lab=s}
T {54 fF: a supply ramp kicks through s
while the leaker channel fills} 360 -470 0 0 0.2 0.2 {}
C {hv_nmos.sym} 500 -160 0 0 {name=MKD model=sg13_hv_nmos spiceprefix=X w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 520 -250 520 -220 {lab=s}
N 520 -220 520 -190 {lab=s}
N 480 -160 480 -220 {lab=s}
N 480 -220 520 -220 {lab=s}
N 520 -130 520 -60 {lab=vss}
N 520 -160 560 -160 {lab=vss}
N 560 -160 560 -60 {lab=vss}
T {diode on s: QS sees under 1 V
collector to emitter, and the kick
mirrors the current left over} 380 -120 0 0 0.2 0.2 {}
C {hv_pmos.sym} 680 -480 0 0 {name=MLD model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 700 -560 700 -510 {lab=vdd}
N 700 -480 740 -480 {lab=vdd}
N 740 -480 740 -560 {lab=vdd}
N 700 -450 700 -430 {lab=lk0}
N 700 -430 700 -410 {lab=lk0}
N 660 -480 650 -480 {lab=lk0}
N 650 -480 650 -430 {lab=lk0}
N 650 -430 700 -430 {lab=lk0}
T {long diode keeps the leaker under
3.2 V gate to source at 3.6 V} 760 -530 0 0 0.2 0.2 {}
C {hv_pmos.sym} 680 -340 0 0 {name=ML model=sg13_hv_pmos spiceprefix=X w=0.15u l=200u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 700 -410 700 -370 {lab=lk0}
C {lab_wire.sym} 700 -390 0 0 {name=l4 lab=lk0}
N 700 -310 700 -290 {lab=s}
C {lab_pin.sym} 700 -290 0 1 {name=l6 lab=s}
N 660 -340 640 -340 {lab=va}
C {lab_pin.sym} 640 -340 0 0 {name=l7 lab=va}
N 700 -340 740 -340 {lab=vdd}
C {lab_pin.sym} 740 -340 0 1 {name=l8 lab=vdd}
T {always-on leaker, one 200 um device so that no
floating node splits its channel: 4 to 9 nA at
2.3 V, 26 to 54 nA at 3.6 V over corners. Its gate
is on va, which R2A empties while the supply is off,
so the charge that Cc keeps on x cannot starve it} 760 -400 0 0 0.2 0.2 {}
C {hv_nmos.sym} 740 -160 0 0 {name=MXS model=sg13_hv_nmos spiceprefix=X w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 760 -250 760 -190 {lab=s}
N 720 -160 700 -160 {lab=x}
C {lab_pin.sym} 700 -160 0 0 {name=l14 lab=x}
N 760 -130 760 -60 {lab=vss}
N 760 -160 800 -160 {lab=vss}
N 800 -160 800 -60 {lab=vss}
T {drains s once x nears its working level, so a
slow ramp does not overcharge x. It stays off
at the 0.45 V that Cc keeps on x through a
power-down at -40 degC} 600 -40 0 0 0.2 0.2 {}
C {hv_nmos.sym} 880 -160 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
N 860 -250 860 -160 {lab=s}
N 900 -190 900 -220 {lab=vg}
N 900 -220 960 -220 {lab=vg}
N 900 -130 900 -60 {lab=vss}
N 900 -160 940 -160 {lab=vss}
N 940 -160 940 -60 {lab=vss}
T {ten times MKD: pulls vg down
while the excess lasts} 860 -110 0 0 0.2 0.2 {}
C {hv_nmos.sym} 1040 -160 0 0 {name=MK2 model=sg13_hv_nmos spiceprefix=X w=6u l=10u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u}
N 1020 -250 1020 -160 {lab=s}
N 1060 -190 1060 -230 {lab=kc}
C {lab_wire.sym} 1060 -210 0 0 {name=l10 lab=kc}
C {hv_nmos.sym} 1040 -260 0 0 {name=MKC model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1060 -260 1100 -260 {lab=vss}
N 1100 -260 1100 -160 {lab=vss}
N 1020 -260 1000 -260 {lab=lk0}
C {lab_pin.sym} 1000 -260 0 0 {name=l11 lab=lk0}
N 1060 -290 1060 -300 {lab=k}
N 1060 -300 1200 -300 {lab=k}
C {lab_wire.sym} 1120 -300 0 0 {name=l9 lab=k}
T {cascode on lk0 keeps MK2 under 3.3 V
gate to drain while k sits near vdd} 960 -360 0 0 0.2 0.2 {}
N 1060 -130 1060 -60 {lab=vss}
N 1060 -160 1100 -160 {lab=vss}
N 1100 -160 1100 -60 {lab=vss}
C {hv_pmos.sym} 1180 -480 0 0 {name=MKP1 model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1200 -560 1200 -510 {lab=vdd}
N 1200 -480 1240 -480 {lab=vdd}
N 1240 -480 1240 -560 {lab=vdd}
N 1200 -450 1200 -420 {lab=k}
N 1200 -420 1200 -300 {lab=k}
N 1160 -480 1140 -480 {lab=k}
N 1140 -480 1140 -420 {lab=k}
N 1140 -420 1200 -420 {lab=k}
C {hv_pmos.sym} 1460 -480 0 0 {name=MKR model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1480 -560 1480 -510 {lab=vdd}
N 1480 -480 1520 -480 {lab=vdd}
N 1520 -480 1520 -560 {lab=vdd}
N 1440 -480 1420 -480 {lab=vg}
C {lab_pin.sym} 1420 -480 0 0 {name=l12 lab=vg}
N 1480 -450 1480 -400 {lab=k}
C {lab_pin.sym} 1480 -400 0 1 {name=l13 lab=k}
T {pulls k to vdd once vg falls, so the charge
into x stops as the mirrors turn on} 1380 -380 0 0 0.2 0.2 {}
C {hv_pmos.sym} 1320 -480 0 0 {name=MKP2 model=sg13_hv_pmos spiceprefix=X w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
N 1340 -560 1340 -510 {lab=vdd}
N 1340 -480 1380 -480 {lab=vdd}
N 1380 -480 1380 -560 {lab=vdd}
N 1300 -480 1280 -480 {lab=k}
N 1280 -480 1280 -300 {lab=k}
N 1280 -300 1200 -300 {lab=k}
N 1340 -450 1340 -220 {lab=x}
N 1340 -220 1440 -220 {lab=x}
T {1:3 into the OTA output: Cc keeps the charge
when the kick ends, so the core does not
fall back as vg is released} 1140 -640 0 0 0.2 0.2 {}
