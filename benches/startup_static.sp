* Dulmera start-up with the supply already up and every node dead
.include $ROOT/spice/dulmera.spice

* static supply through 1 ohm
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* mid-scale codes
Vhi hi 0 {vdd}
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

* dead state: the supply is up, the mirror gate sits at vdd, and the OTA output and the
* core nodes at ground. The starting point is solved with these held, then released, so
* only the start-up circuit can wake the core.
.ic v(xdut.vg)={vdd} v(xdut.x)=0 v(xdut.va)=0 v(xdut.vb)=0 v(xdut.vc)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.xcore.e2) v(xdut.r1)
tran 20n 150u
let vr1f = v(xdut.xcore.e2) - v(xdut.r1)
wrdata static.txt v(vref) vr1f
quit
.endc
.end
