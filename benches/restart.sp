* Dulmera restart after a power-down of {off} seconds
.include $ROOT/spice/dulmera.spice

* supply through 1 ohm: up in 10 us, held to 200 us, down to 0 V by 210 us,
* held at 0 V for {off} seconds, then back up in 10 us
Vsup vsup 0 pwl(0 0 10u {vdd} 200u {vdd} 210u 0 {210u + off} 0 {220u + off} {vdd})
Rsup vsup vdd 1

* mid-scale codes, held through the power-down and the restart
* Bits at 1 follow the supply through their 1 kOhm drive, as from a register
* on the same supply.
Vhi hi 0 pwl(0 0 10u {vdd} 200u {vdd} 210u 0 {210u + off} 0 {220u + off} {vdd})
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

Xdut vdd 0 vref slope0 slope1 slope2 slope3 slope4 slope5 slope6 slope7
+ value0 value1 value2 value3 value4 value5 value6 value7 dulmera

* next stage: a PMOS pair's gates and 2 pF of wire
Vload vload 0 {vdd}
Rtail vload tail 2meg
Xin1 0 vref tail vload sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xin2 0 vref tail vload sg13_hv_pmos w=10u l=2u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Cwire vref 0 2p

* run 300 us past the start of the return ramp (post.py's RESTART_RUN_ON)
.csparam stop={210u + off + 300u}

* hold the truncation error tighter than ngspice's default (trtol 7)
* Without it the npn units of Q2 stopped some runs at -40 degC with a time step too
* small near the end of the return ramp, at step limits from 80 to 200 ns.
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) i(Vsup) v(xdut.xcore.e2) v(xdut.r1)
tran 50n $&stop 0 200n
let vr1f = v(xdut.xcore.e2) - v(xdut.r1)
let isup = -i(Vsup)
wrdata restart.txt v(vref) isup vr1f
quit
.endc
.end
