v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_rail: vsw one PMOS VGS below vdd for the trim switches} 0 -520 0 0 0.5 0.5 {}
C {iopin.sym} 0 -400 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vss}
C {ipin.sym} 100 -320 0 0 {name=p2 lab=vg}
C {opin.sym} 760 -220 0 0 {name=p3 lab=vsw}
N 0 -400 300 -400 {lab=vdd}
N 300 -400 340 -400 {lab=vdd}
N 340 -400 600 -400 {lab=vdd}
N 600 -400 640 -400 {lab=vdd}
N 0 0 260 0 {lab=vss}
N 260 0 300 0 {lab=vss}
N 300 0 600 0 {lab=vss}
N 600 0 640 0 {lab=vss}
C {hv_pmos.sym} 280 -320 0 0 {name=MPB model=sg13_hv_pmos spiceprefix=X w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 300 -400 300 -350 {lab=vdd}
N 300 -320 340 -320 {lab=vdd}
N 340 -320 340 -400 {lab=vdd}
N 100 -320 260 -320 {lab=vg}
N 300 -290 300 -190 {lab=nb}
C {lab_wire.sym} 300 -240 0 0 {name=l1 lab=nb}
T {about 25 nA at tt, ratioed
to the core current} 40 -380 0 0 0.2 0.2 {}
C {hv_nmos.sym} 320 -120 0 1 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 300 -190 300 -150 {lab=nb}
N 300 -190 380 -190 {lab=nb}
N 380 -190 380 -120 {lab=nb}
N 340 -120 380 -120 {lab=nb}
N 300 -120 260 -120 {lab=vss}
N 260 -120 260 0 {lab=vss}
N 300 -90 300 0 {lab=vss}
T {diode for the sink mirror} 40 -170 0 0 0.2 0.2 {}
C {hv_nmos.sym} 580 -120 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 380 -120 560 -120 {lab=nb}
N 600 -120 640 -120 {lab=vss}
N 640 -120 640 0 {lab=vss}
N 600 -90 600 0 {lab=vss}
T {1:1 sink, vsw 3.23 V at 3.6 V and 125 degC. A weak-inversion
follower left vsw too soft for the operating point
to converge, so the sink is mirrored} 680 -140 0 0 0.2 0.2 {}
C {hv_pmos.sym} 580 -320 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 600 -400 600 -350 {lab=vdd}
N 600 -320 640 -320 {lab=vdd}
N 640 -320 640 -400 {lab=vdd}
N 560 -320 520 -320 {lab=vsw}
N 520 -320 520 -220 {lab=vsw}
N 520 -220 600 -220 {lab=vsw}
N 600 -290 600 -220 {lab=vsw}
N 600 -220 600 -150 {lab=vsw}
N 600 -220 760 -220 {lab=vsw}
T {vsw 0.37 to 0.73 V below vdd, high enough for the
code latches at 2.3 V and under the kit's 3.3 V gate rating
(SG13G2 Process Specification, Rev. 1.2, section 2.4)} 680 -350 0 0 0.2 0.2 {}
