* Dulmera start-up from a 10 us supply ramp, gain-stage input skewed by {skew}

* supply ramp through 1 ohm
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1

* mid-scale codes, loaded with 1 ns edges once the supply is up
Vhi hi 0 pwl(0 0 10u 0 10.001u {vdd})
Vlo lo 0 0
Rs0 lo slope0 1k
Rs1 lo slope1 1k
Rs2 lo slope2 1k
Rs3 lo slope3 1k
Rs4 lo slope4 1k
Rs5 lo slope5 1k
Rs6 lo slope6 1k
Rs7 hi slope7 1k
Rv0 lo value0 1k
Rv1 lo value1 1k
Rv2 lo value2 1k
Rv3 lo value3 1k
Rv4 lo value4 1k
Rv5 lo value5 1k
Rv6 lo value6 1k
Rv7 hi value7 1k

* the top level, wired as in dulmera.spice, with an offset in series with the OTA's vb input
xcore vdd 0 vg va vb vc r1 vref ptat_core
xcurv 0 va vb vc curvature
xgain vdd 0 va vbs vg gain_stage
xstart vdd 0 vg va startup
xrail vdd 0 vg vsw gate_rail
xslope 0 vsw vdd r1 slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope7 slope_ladder
xvalue 0 vsw vdd vref value0 value1 value2 value3 value4 value5 value6 value7 value_ladder
xcout vref 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1

* estimated route loads between blocks
* mirror gate line along the core, about 200 um
xwvg vg 0 cparasitic C=20f
* vg tap to the gate rail, about 200 um
xwvgr vg 0 cparasitic C=20f
* va, vb and vc between the core, correction, gain stage and start-up, about 100 um each
xwva va 0 cparasitic C=10f
xwvb vb 0 cparasitic C=10f
xwvc vc 0 cparasitic C=10f
* core output to the value ladder, about 100 um
xwvout vref 0 cparasitic C=10f
* switch gate rail to both ladders, about 500 um
xwvsw vsw 0 cparasitic C=50f
Vskew vbs vb {skew}

* next stage: a PMOS pair's gates and 2 pF of wire
Vload vload 0 {vdd}
Rtail vload tail 2meg
Xin1 0 vref tail vload sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xin2 0 vref tail vload sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Cwire vref 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) i(Vsup) v(xcore.e2) v(r1)
tran 20n 150u
let vr1f = v(xcore.e2) - v(r1)
let isup = -i(Vsup)
wrdata startup.txt v(vref) isup vr1f
quit
.endc
.end
