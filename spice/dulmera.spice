* Dulmera bandgap reference, top level

.subckt dulmera vdd vss vref slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope7
+ value0 value1 value2 value3 value4 value5 value6 value7

* core, correction, loop and start-up
xcore vdd vss vg va vb vc r1 vref ptat_core
xcurv vss va vb vc curvature
xgain vdd vss va vb vg gain_stage
xstart vdd vss vg va startup

* trim
xrail vdd vss vg vsw gate_rail
xslope vss vsw vdd r1 slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope7 slope_ladder
xvalue vss vsw vdd vref value0 value1 value2 value3 value4 value5 value6 value7 value_ladder

* output filter: 5 pF puts R4*Cout near 70 kHz
xcout vref vss cap_cmim w=57.7e-6 l=57.7e-6 m=1

.ends dulmera
