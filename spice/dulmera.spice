* Dulmera bandgap reference, top level

.subckt dulmera vdd vss vref slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope7
+ value0 value1 value2 value3 value4 value5 value6 value7

* core, correction, loop and start-up
xcore vdd vss vg va vb vc r1 vref ptat_core
xcurv vss va vb vc curvature
xgain vdd vss va vb vg x gain_stage
xstart vdd vss vg va x startup

* trim
xrail vdd vss vg vsw gate_rail
xslope vss vsw vdd r1 slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope7 slope_ladder
xvalue vss vsw vdd vref value0 value1 value2 value3 value4 value5 value6 value7 value_ladder

* output filter: 5 pF puts R4*Cout near 70 kHz
xcout vref vss cap_cmim w=57.7e-6 l=57.7e-6 m=1

* estimated route loads between blocks
* mirror gate line along the core, about 200 um
xwvg vg vss cparasitic C=20f
* vg tap to the gate rail, about 200 um
xwvgr vg vss cparasitic C=20f
* va, vb and vc between the core, correction, gain stage and start-up, about 100 um each
xwva va vss cparasitic C=10f
xwvb vb vss cparasitic C=10f
xwvc vc vss cparasitic C=10f
* core output to the value ladder, about 100 um
xwvout vref vss cparasitic C=10f
* switch gate rail to both ladders, about 500 um
xwvsw vsw vss cparasitic C=50f

.ends dulmera
