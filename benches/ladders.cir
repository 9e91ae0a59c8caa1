* Trim ladders and gate rail

* supply
Vdd vdd 0 {vdd}

* core mirror unit biased at 1.1 uA, makes vg
XRfix vdd fix 0 rppd w=1e-6 l=389e-6 m=1 b=0
Xfix vg vg fix vdd sg13_hv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ifix vg 0 1.1u

* cells
Xrail vdd 0 vg vsw gate_rail
Xslope 0 vsw vdd r1 s0 s1 s2 s3 s4 s5 s6 s7 slope_ladder
Xvalue 0 vsw vdd vref v0 v1 v2 v3 v4 v5 v6 v7 value_ladder

* code pin drivers
Vs0 ds0 0 0
Vs1 ds1 0 0
Vs2 ds2 0 0
Vs3 ds3 0 0
Vs4 ds4 0 0
Vs5 ds5 0 0
Vs6 ds6 0 0
Vs7 ds7 0 0
Rs0 ds0 s0 1k
Rs1 ds1 s1 1k
Rs2 ds2 s2 1k
Rs3 ds3 s3 1k
Rs4 ds4 s4 1k
Rs5 ds5 s5 1k
Rs6 ds6 s6 1k
Rs7 ds7 s7 1k
Vv0 dv0 0 0
Vv1 dv1 0 0
Vv2 dv2 0 0
Vv3 dv3 0 0
Vv4 dv4 0 0
Vv5 dv5 0 0
Vv6 dv6 0 0
Vv7 dv7 0 0
Rv0 dv0 v0 1k
Rv1 dv1 v1 1k
Rv2 dv2 v2 1k
Rv3 dv3 v3 1k
Rv4 dv4 v4 1k
Rv5 dv5 v5 1k
Rv6 dv6 v6 1k
Rv7 dv7 v7 1k

* test currents into the ladder tops
Ir1 0 r1 0.41u
Iref 0 vref 1.1u

* Every op starts from zero and the rail runs in weak inversion, down to 2 nA
* when cold, so vg and vsw are seeded. Without the seeds most ops at -40 degC
* fall back to gmin stepping and the sweep takes several times longer.
.nodeset v(vg)={vdd-1.27} v(vsw)={vdd-0.62}

* An op that falls back to gmin stepping can stop 0.1 % off in the rppd
* internal nodes, more than a value LSB, so convergence is tightened.
.option reltol=1e-5

.control
set num_threads=1

* loop state
setplot const
let supply = 0
let code = 0
let ok = 1
let last_slope = -1
let last_value = -1

* rail with every code pin low
op
let const.supply = v(vdd)
let vsw_v = v(vsw)
echo "vsw_v = $&vsw_v"

* sweep both ladders through every code
setplot const
echo "code slope_ohm value_ohm" > ladders.txt
echo "sweeping 256 codes at vdd = $&supply"
while code < 256
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    let level = supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vs$bit dc = $&level
    alter vv$bit dc = $&level
    let weight = 2 * weight
  end
  op
  set sweep_plot = $curplot
  let slope_ohm = v(r1) / 0.41u
  let value_ohm = v(vref) / 1.1u
  if slope_ohm <= last_slope
    let const.ok = 0
  end
  if value_ohm <= last_value
    let const.ok = 0
  end
  let const.last_slope = slope_ohm
  let const.last_value = value_ohm
  echo "$&code $&slope_ohm $&value_ohm" >> ladders.txt
  setplot const
  destroy $sweep_plot
  let code = code + 1
end
echo "wrote ladders.txt"
echo "ladder_ok = $&ok"
quit
.endc
.end
