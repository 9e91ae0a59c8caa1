# Gain stage layout
#
# M1 and M2 are split into two w=15 halves each and cross-coupled in one row (A B B A) inside one n-well
# tied to tail.  M3 and M4 are split into two w=2 halves each and stacked A B B A.  Cc is one cap_cmim with
# x on its top plate, and RST, MT, M6 and M7 sit under it.
# The supply-ramp follower (CN, MC1 to MC3, MP1 to MP3) is a column of its own on the right, CN above
# its devices.

source [file join [file dirname [info script]] common.tcl]
load gain_stage
box values 0um 0um 0um 0um

# draw an n-well tie with contacts under metal1
proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# draw a closed ring of n-well ties around the given box

# paint a square via centred on a point

# Keep this via narrow, because a gate bar lies 0.21 um from the strips and the ring beside it.
proc gate_via {x y} {
    rect via1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
}

# place one MOS device, no metal2 on its strips
proc mos {type name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0
}

# place the input pair row
# The halves overlap by 0.92 um so that their thick-oxide marks merge instead of violating TGO.e.
set px 1.6
set py 18.35
foreach k {0 1 2 3} name {M1_0 M2_0 M2_1 M1_1} {
    mos sg13_hv_pmos $name [expr {$px + 11 * $k}] $py w 15 l 10 nf 1 guard 0
}
rect nwell [expr {$px - 0.85}] [expr {$py - 0.85}] [expr {$px + 45.65}] [expr {$py + 17.05}]
tie_ring ntap [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 44.9}] [expr {$py + 16.3}]

# join facing strips of neighbouring halves
foreach k {1 2 3} {
    set xs [expr {$px + 11 * $k}]
    rect metal1 [expr {$xs + 0.02}] [expr {$py + 0.69}] [expr {$xs + 0.9}] [expr {$py + 15.55}]
}

# tie tail columns to the well ring
foreach k {1 3} {
    set xs [expr {$px + 11 * $k}]
    rect metal1 [expr {$xs + 0.22}] [expr {$py - 0.5}] [expr {$xs + 0.7}] [expr {$py + 16.7}]
}

# route va from the A bottom gate bars and vb from the B top gate bars
foreach k {0 3} {
    set xg [expr {$px + 11 * $k + 5.96}]
    via via1 $xg [expr {$py + 0.4}]
    rect metal2 [expr {$xg - 0.18}] [expr {$py - 0.53}] [expr {$xg + 0.18}] [expr {$py + 0.58}]
    via via2 $xg [expr {$py - 0.35}]
}
rect metal3 [expr {$px + 5.78}] [expr {$py - 0.53}] [expr {$px + 39.14}] [expr {$py - 0.17}]
foreach k {1 2} {
    set xg [expr {$px + 11 * $k + 5.96}]
    via via1 $xg [expr {$py + 15.84}]
    rect metal2 [expr {$xg - 0.18}] [expr {$py + 12.82}] [expr {$xg + 0.18}] [expr {$py + 16.02}]
    via via2 $xg [expr {$py + 13.0}]
}
rect metal3 [expr {$px + 16.78}] [expr {$py + 12.82}] [expr {$px + 28.14}] [expr {$py + 13.18}]

# bring n1 from the outer strips to a metal3 track
set yn1 16.98
foreach xd [list [expr {$px + 0.77}] [expr {$px + 44.15}]] {
    via via1 $xd [expr {$py + 1.0}]
    rect metal2 [expr {$xd - 0.18}] [expr {$yn1 - 0.18}] [expr {$xd + 0.18}] [expr {$py + 1.18}]
    via via2 $xd $yn1
}
rect metal3 [expr {$px + 0.59}] [expr {$yn1 - 0.18}] [expr {$px + 44.33}] [expr {$yn1 + 0.18}]

# tap x on the middle strips
set xx [expr {$px + 22.46}]
via via1 $xx [expr {$py + 8.0}]

# place the mirror load stack, drains on the left
set nx 10.6
set ny 1.5
foreach k {0 1 2 3} name {M3_0 M4_0 M4_1 M3_1} {
    mos sg13_hv_nmos $name $nx [expr {$ny + 3.6 * $k}] w 2 l 30 nf 1 guard 0
}
tie_ring ptap [expr {$nx - 2.2}] [expr {$ny - 0.9}] [expr {$nx + 31.9}] [expr {$ny + 14.3}]

# collect gates and M3 drains on the n1 line
rect metal1 [expr {$nx - 1.15}] $ny [expr {$nx - 0.85}] [expr {$ny + 13.58}]
foreach k {0 1 2 3} {
    set yk [expr {$ny + 3.6 * $k}]
    rect metal1 [expr {$nx - 1.15}] [expr {$yk + 2.51}] [expr {$nx + 0.4}] [expr {$yk + 2.67}]
    if {$k == 0 || $k == 3} {
        rect metal1 [expr {$nx - 1.15}] [expr {$yk + 1.1}] [expr {$nx + 0.28}] [expr {$yk + 1.6}]
    } else {
        via via1 [expr {$nx + 0.15}] [expr {$yk + 1.37}]
        rect metal2 [expr {$nx - 0.03}] [expr {$yk + 1.19}] [expr {$xx + 0.18}] [expr {$yk + 1.55}]
    }
    # tie sources to the ring
    rect metal1 [expr {$nx + 30.4}] [expr {$yk + 1.1}] [expr {$nx + 32.3}] [expr {$yk + 1.6}]
}
via via1 [expr {$nx - 1.0}] [expr {$ny + 13.4}]
rect metal2 [expr {$nx - 1.18}] [expr {$ny + 13.22}] [expr {$nx - 0.82}] [expr {$yn1 + 0.18}]
via via2 [expr {$nx - 1.0}] $yn1

# run x from the load drains to M6 and the capacitor
rect metal2 [expr {$xx - 0.18}] [expr {$ny + 3.6 + 1.19}] [expr {$xx + 0.18}] 37.475

# place devices under the capacitor
set m6x 19.5
set m6y 37.0
mos sg13_hv_nmos M6 $m6x $m6y w 4 l 15 nf 1 guard 1
set mtx 22.0
set mty 44.5
mos sg13_hv_pmos MT $mtx $mty w 2 l 10 nf 1 guard 1
set m7y 51.0
mos sg13_hv_pmos M7 $mtx $m7y w 1 l 10 nf 1 guard 1

# wire M6 gate and source
gate_via $xx [expr {$m6y + 0.37}]
rect metal1 [expr {$m6x + 15.76}] [expr {$m6y + 0.66}] [expr {$m6x + 16.48}] [expr {$m6y + 4.52}]

# draw RST as eleven units in series
set rl 35.36
set ry 37.4
for {set i 0} {$i < 11} {incr i} {
    rppd RST_$i [expr {2.5 + 1.5 * $i}] $ry $rl
}
for {set i 0} {$i < 10} {incr i} {
    set xa [expr {2.5 + 1.5 * $i}]
    if {$i % 2 == 0} {
        set yp [expr {$ry - 0.24}]
    } else {
        set yp [expr {$ry + $rl + 0.24}]
    }
    rect metal1 [expr {$xa - 0.23}] [expr {$yp - 0.145}] [expr {$xa + 1.73}] [expr {$yp + 0.145}]
}

# place the capacitor
box values 5um 35.6um 5um 35.6um
magic::gencell sg13g2::cap_cmim Cc w 36.5 l 36.5 wmax 40 lmax 40

# bring the top plate down to the x line
rect metal6 [expr {$xx - 0.82}] 33.58 [expr {$xx + 0.82}] 36.6
via via5 $xx 34.4 0.31
via via4 $xx 34.4
via via3 $xx 34.4
via via2 $xx 34.4
rect metal3 [expr {$xx - 0.18}] 34.1 [expr {$xx + 0.18}] 34.7
rect metal4 [expr {$xx - 0.18}] 34.1 [expr {$xx + 0.18}] 34.7

# strap vss from the load ring to the M6 ring
rect metal2 0.2 2.0 1.0 36.5
rect metal2 0.2 2.0 8.33 2.8
via via1 8.15 2.4
rect metal2 0.2 36.1 19.68 36.5
rect metal2 19.32 36.1 19.68 37.18
via via1 19.5 37.0

# connect the MT drain to the pair ring
set xt [expr {$mtx + 10.89}]
via via1 $xt [expr {$mty + 0.9}]
rect metal2 [expr {$xt - 0.18}] [expr {$py + 16.37}] [expr {$xt + 0.18}] [expr {$mty + 1.08}]
via via1 $xt [expr {$py + 16.55}]

# connect the last resistor unit to the MT source
set xr [expr {2.5 + 1.5 * 10}]
rect metal2 [expr {$xr - 0.18}] 36.9 18.86 37.35
rect metal2 18.5 36.9 18.86 [expr {$mty + 1.18}]
rect metal2 18.5 [expr {$mty + 0.82}] [expr {$mtx + 0.69}] [expr {$mty + 1.18}]
via via1 [expr {$mtx + 0.51}] [expr {$mty + 1.0}]

# wire M7 as a diode with its source on the ring
rect metal1 [expr {$mtx + 0.38}] [expr {$m7y + 0.29}] [expr {$mtx + 0.9}] [expr {$m7y + 0.7}]
rect metal1 [expr {$mtx + 10.76}] [expr {$m7y + 0.66}] [expr {$mtx + 11.48}] [expr {$m7y + 1.52}]

# gather vg on one metal3 line
set xg [expr {$m6x + 0.51}]
via via1 $xg [expr {$m6y + 2.6}]
via via2 $xg [expr {$m6y + 2.6}]
rect metal2 [expr {$xg - 0.18}] [expr {$m6y + 2.3}] [expr {$xg + 0.18}] [expr {$m6y + 2.9}]
rect metal3 [expr {$xg - 0.18}] [expr {$m6y + 2.42}] [expr {$xg + 0.18}] [expr {$m7y + 1.27}]
gate_via [expr {$mtx + 5.7}] [expr {$mty + 2.81}]
rect metal2 [expr {$xg - 0.18}] [expr {$mty + 2.7}] [expr {$mtx + 5.85}] [expr {$mty + 2.92}]
via via2 $xg [expr {$mty + 2.81}]
via via1 [expr {$mtx + 0.51}] [expr {$m7y + 1.09}]
rect metal2 [expr {$xg - 0.18}] [expr {$m7y + 0.91}] [expr {$mtx + 0.69}] [expr {$m7y + 1.27}]
via via2 $xg [expr {$m7y + 1.09}]
via via3 $xg 49.5
via via4 $xg 49.5
rect metal4 [expr {$xg - 0.18}] 49.2 [expr {$xg + 0.18}] 49.8

# strap vdd to RST, MT and M7
rect metal2 0.2 73.6 34.4 74.4
rect metal2 2.32 [expr {$ry + $rl + 0.05}] 2.68 74.4
rect metal2 34.0 [expr {$mty + 1.92}] 34.4 74.4
via via1 [expr {$mtx + 11.4}] [expr {$mty + 2.1}]
rect metal2 [expr {$mtx + 11.22}] [expr {$mty + 1.92}] 34.4 [expr {$mty + 2.28}]
via via1 [expr {$mtx + 11.4}] [expr {$m7y + 1.09}]
rect metal2 [expr {$mtx + 11.22}] [expr {$m7y + 0.91}] 34.4 [expr {$m7y + 1.27}]

# place the ramp follower's devices right of the load stack
set fy 1.0
foreach name {MC1 MC2} fx {62.0 75.0} {
    mos sg13_hv_nmos $name $fx $fy w 4 l 10 nf 1 guard 1
}
mos sg13_hv_nmos MC3 49.0 9.0 w 1 l 30 nf 1 guard 1
mos sg13_hv_pmos MP1 62.0 13.5 w 2 l 10 nf 1 guard 1
mos sg13_hv_pmos MP2 76.0 13.5 w 2 l 10 nf 1 guard 1
rect nwell 74.0 12.73 75.4 17.45
set ncy 3.59
set mc3y 10.09
set mpy 15.09

# tie sources to their rings: MC2 on the left, MC1, MC3, MP1 and MP2 on the right
foreach cx {80.7} {
    rect metal1 [expr {$cx - 5.78}] [expr {$ncy - 0.9}] [expr {$cx - 5.06}] [expr {$ncy - 0.1}]
}
rect metal1 [expr {67.7 + 5.06}] [expr {$ncy - 0.9}] [expr {67.7 + 5.78}] [expr {$ncy - 0.1}]
rect metal1 [expr {64.7 + 15.06}] [expr {$mc3y - 0.4}] [expr {64.7 + 15.78}] [expr {$mc3y + 0.4}]
foreach cx {67.7 81.7} {
    rect metal1 [expr {$cx + 5.06}] [expr {$mpy - 0.9}] [expr {$cx + 5.78}] [expr {$mpy - 0.1}]
}

# join the NMOS rings to the load ring on vss
rect metal1 42.9 3.4 62.0 3.8
rect metal1 73.4 3.4 75.0 3.8
rect metal1 48.92 3.4 49.22 9.08

# gather nc on metal2: MC1 drain, MC3 drain and both gates
rect metal2 49.33 7.32 80.88 7.68
foreach cx {67.7 80.7} {
    gate_via $cx [expr {$ncy + 2.22}]
    rect metal2 [expr {$cx - 0.18}] [expr {$ncy + 2.0}] [expr {$cx + 0.18}] 7.68
}
via via1 62.51 $ncy
rect metal2 62.33 $ncy 62.69 7.68
via via1 49.51 $mc3y
rect metal2 49.33 7.32 49.69 [expr {$mc3y + 0.18}]

# lift nc to the bottom plate of CN on metal4
via via2 70.0 7.5
via via3 70.0 7.5
rect metal4 69.82 7.32 70.18 21.18
via via4 70.0 21.0

# gate MC3 from n1
rect metal3 45.5 [expr {$yn1 - 0.18}] 56.18 [expr {$yn1 + 0.18}]
via via2 56.0 $yn1
gate_via 56.0 [expr {$mc3y + 0.72}]
rect metal2 55.82 [expr {$mc3y + 0.6}] 56.18 [expr {$yn1 + 0.18}]

# gather pd on metal3: MP1 drain, both PMOS gates and CN's top plate
rect metal3 62.33 18.32 81.88 18.68
via via1 62.51 $mpy
via via2 62.51 $mpy
rect metal3 62.33 $mpy 62.69 18.68
foreach cx {67.7 81.7} {
    gate_via $cx [expr {$mpy + 1.22}]
    rect metal2 [expr {$cx - 0.18}] [expr {$mpy + 1.1}] [expr {$cx + 0.18}] 18.68
    via via2 $cx 18.5
}

# take x from MC2 drain on metal3 to the x stack under Cc
via via1 85.89 $ncy
via via2 85.89 $ncy
rect metal3 85.71 [expr {$ncy - 0.18}] 86.07 34.58
rect metal3 $xx 34.22 86.07 34.58

# feed vg from MP2 drain on metal4 to the vg line
via via1 76.51 $mpy
via via2 76.51 $mpy
via via3 76.51 $mpy
rect metal4 76.33 [expr {$mpy - 0.18}] 76.69 45.18
rect metal4 [expr {$xg - 0.18}] 44.82 76.69 45.18
via via3 $xg 45.0

# place CN above the follower's devices
box values 50um 19um 50um 19um
magic::gencell sg13g2::cap_cmim CN w 36.5 l 36.5 wmax 40 lmax 40

# bring CN's top plate down to pd
rect metal6 68.0 55.5 69.64 58.6
via via5 68.82 57.8 0.31
via via4 68.82 57.8
via via3 68.82 57.8
via via2 68.82 57.8
rect metal3 68.64 57.5 69.0 58.1
rect metal4 68.64 57.5 69.0 58.1
rect metal2 68.64 18.32 69.0 57.98
via via2 68.82 18.5

# strap vdd to the PMOS rings
rect metal2 34.4 73.6 87.28 74.4
foreach xr {73.0 87.1} {
    rect metal1 [expr {$xr - 0.2}] [expr {$mpy + 1.51}] [expr {$xr + 0.2}] 17.6
    via via1 $xr 17.4
    rect metal2 [expr {$xr - 0.18}] 17.22 [expr {$xr + 0.18}] 73.6
}

# place MP3 under CN, holding pd at vdd from vg
mos sg13_hv_pmos MP3 49.5 24.0 w 0.5 l 25 nf 1 guard 1
set m3x 62.7
set m3y 24.84
rect metal1 [expr {$m3x + 12.56}] [expr {$m3y - 0.15}] [expr {$m3x + 13.28}] [expr {$m3y + 0.15}]
rect metal1 72.8 [expr {$m3y + 0.76}] 73.2 26.4
via via1 73.0 26.2
via via1 [expr {$m3x - 12.69}] $m3y
rect metal2 [expr {$m3x - 12.87}] [expr {$m3y - 0.18}] [expr {$m3x - 12.51}] 26.16
rect metal2 [expr {$m3x - 12.87}] 25.8 69.0 26.16
gate_via 62.0 [expr {$m3y + 0.47}]
via via2 62.0 [expr {$m3y + 0.47}]
via via3 62.0 [expr {$m3y + 0.47}]
rect metal4 61.82 [expr {$m3y + 0.29}] 76.69 [expr {$m3y + 0.65}]

# widen the via stacks' landing pads to the minimum metal areas
foreach point {{85.89 3.59} {62.51 15.09} {76.51 15.09} {70.0 7.5} {62.0 25.31}} {
    lassign $point xp yp
    via metal2 $xp $yp 0.22
}
foreach point {{70.0 7.5} {76.51 15.09} {62.0 25.31}} {
    lassign $point xp yp
    via metal3 $xp $yp 0.22
}

# label ports
pin vdd metal2 0.2 73.6 1.0 74.4
pin vss metal2 0.2 10.0 1.0 10.8
pin va metal3 [expr {$px + 5.78}] [expr {$py - 0.53}] [expr {$px + 6.14}] [expr {$py - 0.17}]
pin vb metal3 [expr {$px + 16.78}] [expr {$py + 12.82}] [expr {$px + 17.14}] [expr {$py + 13.18}]
pin vg metal3 [expr {$xg - 0.18}] [expr {$m6y + 6.0}] [expr {$xg + 0.18}] [expr {$m6y + 6.4}]

select top cell
save gain_stage
gds write gain_stage.gds
quit -noprompt
