# PTAT core layout
#
# Matching: Q1's two npn13G2 units sit side by side at the centre of a 6 x 3 array, Q2's sixteen around them,
# inside a ring of dummy units with every terminal on vss.  The seven mirror PMOS form one row in the order
# MA0 MB0 MD0 MC0 MD1 MB1 MA1 with a dummy at each end, so every pair shares the row's centre.  Each source
# resistor is four 97.25 um units placed symmetrically about the centre of one 28-unit array (slot k takes
# units 2k+1, 2k+2, 27-2k and 28-2k), with a vdd dummy at each end.  R2A and R2B alternate unit by unit in a
# second array that also holds R1's fixed part, with a vss dummy at each end.

source [file join [file dirname [info script]] common.tcl]
npn_library
load ptat_core

set pitch 1.35

# place a via on a square centred at x y

# draw an n-well tie with contacts under metal1
proc ntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# run metal1 vertically from a resistor end, as wide as its pad
proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.23}] $y1 [expr {$x + 0.23}] $y2
}

# place the source resistor array
set deg_x0 0.45
set deg_length 97.25
set deg_top [expr {$deg_length + 0.24}]
proc deg_x {p} { return [expr {$::deg_x0 + $::pitch * $p}] }

set mirrors {MA0 MB0 MD0 MC0 MD1 MB1 MA1}
for {set k 0} {$k < 7} {incr k} {
    set name RS[string range [lindex $mirrors [expr {6 - $k}]] 1 end]
    set unit 0
    foreach p [list [expr {2 * $k + 1}] [expr {2 * $k + 2}] [expr {27 - 2 * $k}] [expr {28 - 2 * $k}]] {
        rppd ${name}_$unit [deg_x $p] 0 $deg_length
        incr unit
    }
}
foreach p {0 29} {
    rppd RSD_$p [deg_x $p] 0 $deg_length
}

# join unit pairs at the top
for {set k 0} {$k < 7} {incr k} {
    foreach p [list [expr {2 * $k + 1}] [expr {27 - 2 * $k}]] {
        rect metal1 [expr {[deg_x $p] - 0.23}] [expr {$deg_top - 0.145}] \
            [expr {[deg_x [expr {$p + 1}]] + 0.23}] [expr {$deg_top + 0.145}]
    }
}

# join the two halves of each resistor on nested metal2 tracks below
for {set k 0} {$k < 7} {incr k} {
    set y [expr {-1.0 - 0.7 * $k}]
    set left [deg_x [expr {2 * $k + 2}]]
    set right [deg_x [expr {27 - 2 * $k}]]
    rect metal2 [expr {$left - 0.2}] [expr {$y - 0.4}] [expr {$right + 0.2}] $y
    foreach x [list $left $right] {
        stub $x [expr {$y - 0.4}] -0.24
        rect via1 [expr {$x - 0.18}] [expr {$y - 0.4}] [expr {$x + 0.18}] $y
    }
}

# tie the first units and the dummies to the vdd bus
set vdd_y1 -6.9
set vdd_y2 -5.9
set vdd_right 42.3
rect metal2 0.05 $vdd_y1 $vdd_right $vdd_y2
pin vdd metal2 0.05 $vdd_y1 0.55 $vdd_y2
foreach p {0 1 3 5 7 9 11 13 29} {
    set x [deg_x $p]
    stub $x $vdd_y1 -0.24
    rect via1 [expr {$x - 0.18}] [expr {$vdd_y1 + 0.1}] [expr {$x + 0.18}] [expr {$vdd_y2 - 0.1}]
}

# short the dummies over their bodies
foreach p {0 29} {
    stub [deg_x $p] -0.24 $deg_top
}

# place the mirror row turned so that the sources face the resistors
set mos_x0 13.95
set mos_pitch 3.2
set mos_y -18.34
proc mos_x {j} { return [expr {$::mos_x0 + $::mos_pitch * $j}] }
for {set j 0} {$j < 9} {incr j} {
    if {$j == 0 || $j == 8} {
        set name MDUM_$j
    } else {
        set name [lindex $mirrors [expr {$j - 1}]]
    }
    box values [um [expr {[mos_x $j] - 1.62}]] [um [expr {$mos_y - 5.96}]] \
        [um [expr {[mos_x $j] - 1.62}]] [um [expr {$mos_y - 5.96}]]
    magic::gencell sg13g2::sg13_hv_pmos $name w 2 l 10 nf 1 guard 0
    select cell $name
    rotate 270
    select clear
}

# draw one n-well with a tie at each end
set well_x1 [expr {[mos_x 0] - 3.4}]
set well_x2 [expr {[mos_x 8] + 3.4}]
rect nwell $well_x1 [expr {$mos_y - 6.3}] $well_x2 [expr {$mos_y + 6.3}]
foreach {x1 x2} [list [expr {[mos_x 0] - 2.7}] [expr {[mos_x 0] - 2.1}] [expr {[mos_x 8] + 2.1}] [expr {[mos_x 8] + 2.7}]] {
    ntap $x1 [expr {$mos_y - 5.0}] $x2 [expr {$mos_y + 5.0}]
    rect metal1 $x1 [expr {$mos_y - 5.0}] $x2 $vdd_y2
    rect via1 $x1 [expr {$vdd_y1 + 0.1}] $x2 [expr {$vdd_y2 - 0.1}]
}

# short the dummies to the ties
foreach {j x1 x2} [list 0 [expr {[mos_x 0] - 2.7}] [mos_x 0] 8 [mos_x 8] [expr {[mos_x 8] + 2.7}]] {
    set x [mos_x $j]
    rect metal1 [expr {$x - 1.325}] [expr {$mos_y - 5.34}] [expr {$x + 1.325}] [expr {$mos_y + 5.34}]
    rect metal1 $x1 [expr {$mos_y - 5.0}] $x2 [expr {$mos_y + 5.0}]
}

# join neighbouring gates on metal1 and on the generated metal2 gate bars
for {set j 1} {$j < 7} {incr j} {
    rect metal1 [expr {[mos_x $j] + 1.115}] [expr {$mos_y - 4.7}] [expr {[mos_x [expr {$j + 1}]] - 1.115}] [expr {$mos_y + 4.7}]
    rect metal2 [expr {[mos_x $j] + 1.075}] [expr {$mos_y - 4.7}] [expr {[mos_x [expr {$j + 1}]] - 1.075}] [expr {$mos_y + 4.7}]
}

# take each source to its resistor
# Every jog sits one level below its left neighbour's, because a device lies left of its resistor
# and would otherwise meet that neighbour's riser.
for {set j 1} {$j < 8} {incr j} {
    set xs [deg_x [expr {14 + 2 * $j}]]
    set xm [mos_x $j]
    set yj [expr {-7.5 - 0.8 * ($j - 1)}]
    stub $xs [expr {$yj - 0.2}] -0.24
    rect metal1 [expr {$xm - 0.23}] [expr {$yj - 0.2}] [expr {$xs + 0.23}] [expr {$yj + 0.2}]
    stub $xm [expr {$mos_y + 5.04}] [expr {$yj + 0.2}]
}

# collect the drains on tracks below the row, ports at the left edge
set x_va 42.3
set x_vb 43.65
set drains {va {1 7} vb {2 6} vout {3 5} vc {4}}
set track_end [list va [expr {$x_va + 0.2}] vb [expr {$x_vb + 0.2}] vout [expr {[mos_x 5] + 0.2}] vc [expr {[mos_x 4] + 0.2}]]
set i 0
foreach {net devices} $drains {
    set y [expr {-24.3 - 0.7 * $i}]
    set track_y($net) $y
    rect metal2 0.05 [expr {$y - 0.4}] [dict get $track_end $net] $y
    foreach j $devices {
        set x [mos_x $j]
        stub $x [expr {$y - 0.4}] [expr {$mos_y - 5.04}]
        rect via1 [expr {$x - 0.18}] [expr {$y - 0.4}] [expr {$x + 0.18}] $y
    }
    pin $net metal2 0.05 [expr {$y - 0.4}] 0.55 $y
    incr i
}

# bring vg out on metal3
# The generated gate bars carry metal2, so a metal2 line would short vg to the dummy's gate.
set x [expr {[mos_x 1] + 1.6}]
rect via2 [expr {$x - 0.18}] [expr {$mos_y - 0.2}] [expr {$x + 0.18}] [expr {$mos_y + 0.2}]
rect metal3 0.05 [expr {$mos_y - 0.2}] [expr {$x + 0.2}] [expr {$mos_y + 0.2}]
pin vg metal3 0.05 [expr {$mos_y - 0.2}] 0.55 [expr {$mos_y + 0.2}]

# place the R2A, R2B and R1 array: dummy, A0 B0 ... A19 B19, R1F_0, R1F_1, dummy
set r_x0 [deg_x 30]
set r2_length 91
set r1_length 94.2
proc r_x {q} { return [expr {$::r_x0 + $::pitch * $q}] }
proc resistor_x {branch i} {
    return [r_x [expr {2 * $i + ($branch eq "A" ? 1 : 2)}]]
}
rppd RRD_0 [r_x 0] 0 $r2_length
for {set i 0} {$i < 20} {incr i} {
    rppd R2A_$i [resistor_x A $i] 0 $r2_length
    rppd R2B_$i [resistor_x B $i] 0 $r2_length
}
rppd R1F_0 [r_x 41] 0 $r1_length
rppd R1F_1 [r_x 42] 0 $r1_length
rppd RRD_43 [r_x 43] 0 $r1_length

# link the two chains
set top [expr {$r2_length + 0.24}]
chain_links resistor_x 19 $r2_length

# join R1's two units at the top
set r1_top [expr {$r1_length + 0.24}]
rect metal1 [expr {[r_x 41] - 0.23}] [expr {$r1_top - 0.145}] [expr {[r_x 42] + 0.23}] [expr {$r1_top + 0.145}]

# place the npn array, 8 x 5 cells with Q1 at the centre of the inner 6 x 3
set npn_x0 44.75
set npn_y0 -39.05
proc npn_x {col} { return [expr {$::npn_x0 + 3.35 + 6.7 * $col}] }
proc npn_y {row} { return [expr {$::npn_y0 + 3.33 + 7.11 * $row}] }
set x_mid [expr {[npn_x 3] + 3.35}]
set x_e2 [r_x 41]
set ring_x1 [expr {$npn_x0 - 0.6}]
set ring_y1 [expr {$npn_y0 - 0.6}]
set ring_x2 [expr {$npn_x0 + 53.6 + 0.6}]
set ring_y2 [expr {$npn_y0 + 35.55 + 0.6}]

set q2 0
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 8} {incr col} {
        set x [npn_x $col]
        set y [npn_y $row]
        if {$row == 0 || $row == 4 || $col == 0 || $col == 7} {
            npn QD_${row}_$col $x $y
            # short the dummy and take it to the ring
            rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]
            if {$row == 0} {
                rect metal1 [expr {$x - 0.3}] $ring_y1 [expr {$x + 0.3}] $y
            } elseif {$row == 4} {
                rect metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ring_y2
            } elseif {$col == 0} {
                rect metal1 $ring_x1 [expr {$y - 0.3}] $x [expr {$y + 0.3}]
            } else {
                rect metal1 $x [expr {$y - 0.3}] $ring_x2 [expr {$y + 0.3}]
            }
            continue
        }
        # join base and collector
        rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
        if {$row == 2 && ($col == 3 || $col == 4)} {
            npn Q1_[expr {$col - 3}] $x $y
            continue
        }
        npn Q2_$q2 $x $y
        incr q2
        # lift the collector to the vb strap and the emitter to the e2 strap
        rect metal1 [expr {$x + 0.6}] [expr {$y + 1.25}] [expr {$x + 0.925}] [expr {$y + 1.75}]
        rect via1 [expr {$x + 0.6}] [expr {$y + 1.35}] [expr {$x + 0.925}] [expr {$y + 1.75}]
        rect metal2 [expr {$x + 0.6}] [expr {$y + 1.35}] [expr {$x + 1.6}] [expr {$y + 1.75}]
        rect via2 [expr {$x + 1.2}] [expr {$y + 1.35}] [expr {$x + 1.6}] [expr {$y + 1.75}]
        via via2 $x $y 0.2
    }
}

# surround the array with substrate ties, metal1 over their whole width
tie_ring ptap $ring_x1 $ring_y1 $ring_x2 $ring_y2
rect metal1 [expr {$ring_x1 - 0.5}] [expr {$ring_y1 - 0.5}] [expr {$ring_x2 + 0.5}] $ring_y1
rect metal1 [expr {$ring_x1 - 0.5}] $ring_y2 [expr {$ring_x2 + 0.5}] [expr {$ring_y2 + 0.5}]
rect metal1 [expr {$ring_x1 - 0.5}] $ring_y1 $ring_x1 $ring_y2
rect metal1 $ring_x2 $ring_y1 [expr {$ring_x2 + 0.5}] $ring_y2

# draw the vb and e2 straps of the inner rows
for {set row 1} {$row < 4} {incr row} {
    set y [npn_y $row]
    rect metal3 [expr {$x_vb - 0.2}] [expr {$y + 1.3}] [expr {[npn_x 6] + 1.7}] [expr {$y + 1.8}]
    rect metal3 [expr {[npn_x 1] - 0.6}] [expr {$y - 0.3}] [expr {$x_e2 + 0.2}] [expr {$y + 0.3}]
}

# take Q1's emitters down to the ring
set y [npn_y 2]
rect metal2 [npn_x 3] [expr {$y - 0.3}] [npn_x 4] [expr {$y + 0.3}]
rect metal2 [expr {$x_mid - 0.2}] [expr {$ring_y1 - 0.45}] [expr {$x_mid + 0.2}] $y
rect via1 [expr {$x_mid - 0.2}] [expr {$ring_y1 - 0.45}] [expr {$x_mid + 0.2}] [expr {$ring_y1 - 0.05}]

# take Q1's collectors up and out of the array to va
rect metal1 [npn_x 3] [expr {$y + 1.01}] [npn_x 4] [expr {$y + 1.25}]
rect metal1 [expr {$x_mid - 0.25}] [expr {$y + 1.01}] [expr {$x_mid + 0.25}] [expr {$y + 2.45}]
rect via1 [expr {$x_mid - 0.2}] [expr {$y + 2.05}] [expr {$x_mid + 0.2}] [expr {$y + 2.45}]
set va_y1 [expr {$ring_y2 - 0.05}]
set va_y2 [expr {$ring_y2 + 0.35}]
rect metal2 [expr {$x_mid - 0.2}] [expr {$y + 2.05}] [expr {$x_mid + 0.2}] $va_y2
rect metal2 [expr {$x_va - 0.2}] $va_y1 [expr {$x_mid + 0.2}] $va_y2
rect via2 [expr {$x_va - 0.18}] [expr {$va_y1 + 0.02}] [expr {$x_va + 0.18}] [expr {$va_y2 - 0.02}]

# run va and vb from the drain tracks up to the first resistor units
foreach {net x bottom} [list va $x_va $track_y(va) vb $x_vb [expr {[npn_y 1] + 1.3}]] {
    set y $track_y($net)
    rect metal3 [expr {$x - 0.2}] [expr {min($y - 0.4, $bottom)}] [expr {$x + 0.2}] -0.05
    rect via2 [expr {$x - 0.18}] [expr {$y - 0.38}] [expr {$x + 0.18}] [expr {$y - 0.02}]
    rect via2 [expr {$x - 0.18}] -0.45 [expr {$x + 0.18}] -0.09
}

# run e2 up to R1's first unit
# The label names the internal net, which the benches probe.
rect metal3 [expr {$x_e2 - 0.2}] [expr {[npn_y 1] - 0.3}] [expr {$x_e2 + 0.2}] -0.05
rect via2 [expr {$x_e2 - 0.18}] -0.45 [expr {$x_e2 + 0.18}] -0.09
box values [um [expr {$x_e2 - 0.2}]] [um -6.0] [um [expr {$x_e2 + 0.2}]] [um -5.6]
label e2 c metal3

# tie the ends of R2A and R2B and the dummies to the ring
foreach q {39 40 43} {
    stub [r_x $q] [expr {$ring_y2 - 0.3}] -0.24
}
stub [r_x 43] -0.24 $r1_top
stub [r_x 0] [expr {$ring_y2 - 0.5}] $top
rect metal1 [expr {[r_x 0] - 0.23}] [expr {$ring_y2 - 0.5}] $ring_x1 $ring_y2

# label the ports at R1's far end and on the ring
set x [r_x 42]
rect metal2 [expr {$x - 0.18}] -1.0 [expr {$x + 0.18}] -0.05
pin r1 metal2 [expr {$x - 0.18}] -1.0 [expr {$x + 0.18}] -0.6
pin vss metal1 [expr {$ring_x1 - 0.5}] [expr {$ring_y1 - 0.5}] $ring_x1 $ring_y1

select top cell
save ptat_core
gds write ptat_core.gds
quit -noprompt
