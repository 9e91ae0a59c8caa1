# Gain stage layout
#
# Matching: M1 and M2 are split into two w=15 halves each and cross-coupled in one row (A B B A) inside one
# n-well tied to tail.  M3 and M4 are split into two w=2 halves each and stacked A B B A.  Nothing else is
# matched.  Cc covers the whole block, with x on its top plate and vss on its bottom plate.  M6, MT and M7
# form a column above the pair, and RST is split into 21 units beside it, short enough that the block is
# hardly taller than Cc.

source [file join [file dirname [info script]] common.tcl]
load gain_stage
box values 0um 0um 0um 0um

# draw an n-well tie with contacts under metal1
proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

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

# run x from the load drains up past the pair ring
set yj 35.82
rect metal2 [expr {$xx - 0.18}] [expr {$ny + 3.6 + 1.19}] [expr {$xx + 0.18}] [expr {$yj + 0.18}]

# place the M6, MT and M7 column
set m6x 1.4
set m6y 37.0
mos sg13_hv_nmos M6 $m6x $m6y w 4 l 15 nf 1 guard 1
set mtx [expr {$m6x + 2.5}]
set mty [expr {$m6y + 7.5}]
mos sg13_hv_pmos MT $mtx $mty w 2 l 10 nf 1 guard 1
set m7y [expr {$m6y + 14.0}]
mos sg13_hv_pmos M7 $mtx $m7y w 1 l 10 nf 1 guard 1

# jog x over to the right end of the M6 gate
set gx [expr {$m6x + 15.0}]
rect metal2 [expr {$gx - 0.18}] [expr {$yj - 0.18}] [expr {$xx + 0.18}] [expr {$yj + 0.18}]
rect metal2 [expr {$gx - 0.18}] [expr {$yj - 0.18}] [expr {$gx + 0.18}] [expr {$m6y + 0.475}]
gate_via $gx [expr {$m6y + 0.37}]

# tie the M6 source to its ring
rect metal1 [expr {$m6x + 15.76}] [expr {$m6y + 0.66}] [expr {$m6x + 16.48}] [expr {$m6y + 4.52}]

# draw RST as 21 units in series, the leftmost one ending at MT
set runits 21
set rl [expr {round(389.0 / $runits * 200) / 200.0}]
set ry 37.4
set rx [expr {$m6x + 18.5}]
for {set j 0} {$j < $runits} {incr j} {
    rppd RST_$j [expr {$rx + 1.5 * $j}] $ry $rl
}
for {set j 0} {$j < $runits - 1} {incr j} {
    set xa [expr {$rx + 1.5 * $j}]
    if {$j % 2 == 0} {
        set yp [expr {$ry + $rl + 0.24}]
    } else {
        set yp [expr {$ry - 0.24}]
    }
    rect metal1 [expr {$xa - 0.23}] [expr {$yp - 0.145}] [expr {$xa + 1.73}] [expr {$yp + 0.145}]
}
set xr_last [expr {$rx + 1.5 * ($runits - 1)}]

# strap vss from the load ring to the M6 ring
rect metal2 0.2 2.0 1.0 [expr {$m6y + 0.18}]
rect metal2 0.2 2.0 8.33 2.8
via via1 8.15 2.4
rect metal2 0.2 [expr {$m6y - 0.18}] [expr {$m6x + 0.18}] [expr {$m6y + 0.18}]
via via1 $m6x $m6y

# connect the MT drain to the pair ring
set xt [expr {$mtx + 0.51}]
via via1 $xt [expr {$mty + 0.9}]
rect metal2 [expr {$xt - 0.18}] [expr {$py + 16.37}] [expr {$xt + 0.18}] [expr {$mty + 1.08}]
via via1 $xt [expr {$py + 16.55}]

# connect the MT source to the free end of RST
set xs [expr {$mtx + 10.89}]
set xj [expr {$rx - 1.0}]
via via1 $xs [expr {$mty + 0.9}]
rect metal2 [expr {$xs - 0.18}] [expr {$mty + 0.72}] [expr {$xj + 0.18}] [expr {$mty + 1.08}]
rect metal2 [expr {$xj - 0.18}] [expr {$ry - 0.5}] [expr {$xj + 0.18}] [expr {$mty + 1.08}]
rect metal2 [expr {$xj - 0.18}] [expr {$ry - 0.5}] [expr {$rx + 0.18}] [expr {$ry - 0.05}]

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

# strap vdd to RST, MT and M7
set yv [expr {$ry + $rl + 0.84}]
set xv [expr {$mtx + 12.2}]
rect metal2 0.2 $yv [expr {$xr_last + 0.18}] [expr {$yv + 0.8}]
rect metal2 [expr {$xr_last - 0.18}] [expr {$ry + $rl + 0.05}] [expr {$xr_last + 0.18}] $yv
rect metal2 [expr {$xv - 0.2}] [expr {$mty + 1.92}] [expr {$xv + 0.2}] $yv
via via1 [expr {$mtx + 11.4}] [expr {$mty + 2.1}]
rect metal2 [expr {$mtx + 11.22}] [expr {$mty + 1.92}] [expr {$xv + 0.2}] [expr {$mty + 2.28}]
via via1 [expr {$mtx + 11.4}] [expr {$m7y + 1.09}]
rect metal2 [expr {$mtx + 11.22}] [expr {$m7y + 0.91}] [expr {$xv + 0.2}] [expr {$m7y + 1.27}]

# place the capacitor over the whole block
set cw 54.8
set cx 0.2
set cy 0.0
box values [um $cx] [um $cy] [um $cx] [um $cy]
magic::gencell sg13g2::cap_cmim Cc w $cw l $cw wmax 60 lmax 60

# tie the bottom plate to the vss strap
via via2 0.6 30.0
via via3 0.6 30.0
via via4 0.6 30.0
rect metal3 0.42 29.7 0.78 30.3
rect metal4 0.42 29.7 0.78 30.3

# lift x from the jog to the top plate above the capacitor
set ys [expr {$cy + $cw + 2.15}]
via via2 $gx $yj
rect metal3 [expr {$gx - 0.18}] [expr {$yj - 0.18}] [expr {$gx + 0.18}] [expr {$ys + 0.3}]
via via3 $gx $ys
via via4 $gx $ys
via via5 $gx $ys 0.31
rect metal4 [expr {$gx - 0.18}] [expr {$ys - 0.3}] [expr {$gx + 0.18}] [expr {$ys + 0.3}]
rect metal6 [expr {$gx - 0.82}] [expr {$cy + $cw - 0.2}] [expr {$gx + 0.82}] [expr {$ys + 0.82}]

# label ports
pin vdd metal2 0.2 $yv 1.0 [expr {$yv + 0.8}]
pin vss metal2 0.2 10.0 1.0 10.8
pin va metal3 [expr {$px + 5.78}] [expr {$py - 0.53}] [expr {$px + 6.14}] [expr {$py - 0.17}]
pin vb metal3 [expr {$px + 16.78}] [expr {$py + 12.82}] [expr {$px + 17.14}] [expr {$py + 13.18}]
pin vg metal3 [expr {$xg - 0.18}] [expr {$m6y + 6.0}] [expr {$xg + 0.18}] [expr {$m6y + 6.4}]
pin x metal3 [expr {$gx - 0.18}] [expr {$m6y + 6.0}] [expr {$gx + 0.18}] [expr {$m6y + 6.4}]

select top cell
save gain_stage
gds write gain_stage.gds
quit -noprompt
