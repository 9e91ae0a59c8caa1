* Dulmera supply rejection
.include $ROOT/spice/dulmera.spice

* supply with the ripple, through 1 ohm
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 1

* mid-scale codes, bits at 1 follow the supply
Vhi hi 0 dc {vdd} ac 1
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vr1f = v(xdut.xcore.e2) - v(xdut.r1)
if (v(vref) < 0.4) | (v(vref) > 0.6) | (vr1f < 4m)
  echo "error: core not alive"
  quit 1
end
let vref_v = v(vref)
echo "vref_v = $&vref_v"
ac dec 20 1 10meg
wrdata psrr_ac.txt vdb(vref)
meas ac gain100 find vdb(vref) at=100
let psrr = -gain100
echo "psrr_100hz_db = $&psrr"

* worst rejection from 100 Hz to 10 MHz, and where
let gain = vdb(vref)
let hz = real(frequency)
let worst = -1000
let worst_hz = 0
let point = 0
while point < length(gain)
  if (hz[point] >= 100) & (gain[point] > worst)
    let worst = gain[point]
    let worst_hz = hz[point]
  end
  let point = point + 1
end
let psrr_worst = -worst
echo "psrr_worst_db = $&psrr_worst"
echo "psrr_worst_hz = $&worst_hz"
quit
.endc
.end
