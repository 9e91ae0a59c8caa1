# Curvature correction layout
#
# Matching: Q3's two units sit side by side in the middle row of a 4 x 3 array of npn13G2 cells, the other ten
# cells are dummies with every terminal on vss.  R3A and R3B are 15 equal rppd units each, interleaved unit by
# unit (A B A B ...) in one row of 32 with a dummy unit at each end, so both see the same gradient.

source [file join [file dirname [info script]] common.tcl]
npn_library
load curvature

# npn array
set pitch_x 6.7
set pitch_y 7.11
for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {3.35 + $col * $pitch_x}]
        set y [expr {3.33 + $row * $pitch_y}]
        if {$row == 1 && ($col == 1 || $col == 2)} {
            npn Q3_[expr {$col - 1}] $x $y
            # join base and collector
            rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.6}]
            vias 2 [expr {$x + 0.6}] [expr {$y + 1.25}] [expr {$x + 0.925}] [expr {$y + 1.6}]
        } else {
            npn QD_${row}_$col $x $y
            # short every terminal of the dummy
            rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.25}]
        }
    }
    # emitters of the row on vss
    rect metal2 -1.1 [expr {3.33 + $row * $pitch_y - 0.3}] 26.8 [expr {3.33 + $row * $pitch_y + 0.3}]
}

# substrate ties around the array, vss strap on the left side
tie_ring ptap -0.6 -0.6 27.4 21.93
rect metal2 -1.1 -1.1 -0.6 22.43
vias 2 -1.0 -1.0 -0.7 22.33

# collector track from Q3 to the resistors
set yc [expr {3.33 + $pitch_y}]
rect metal2 [expr {3.35 + $pitch_x + 0.6}] [expr {$yc + 1.2}] 30.4 [expr {$yc + 1.6}]
rect metal2 30.0 [expr {$yc + 1.2}] 30.4 94.4
rect metal2 30.0 94.0 77.2 94.4

# resistor row: dummy, A0 B0 A1 B1 ... A14 B14, dummy
set length 91
for {set k 0} {$k < 32} {incr k} {
    set x [expr {32 + 1.5 * $k}]
    if {$k == 0 || $k == 31} {
        rppd RD_$k $x 0 $length
    } elseif {$k % 2 == 1} {
        rppd R3A_[expr {($k - 1) / 2}] $x 0 $length
    } else {
        rppd R3B_[expr {($k - 2) / 2}] $x 0 $length
    }
}

# link the two chains
proc resistor_x {branch i} {
    return [expr {32 + 1.5 * (2 * $i + ($branch eq "A" ? 1 : 2))}]
}
set top [expr {$length + 0.24}]
chain_links resistor_x 14 $length

# last units to the collector track
foreach xx [list [resistor_x A 14] [resistor_x B 14]] {
    rect metal1 [expr {$xx - 0.23}] $top [expr {$xx + 0.23}] 94.4
    vias 2 [expr {$xx - 0.18}] 94.0 [expr {$xx + 0.18}] 94.4
}

# inputs from the first units
set xa [resistor_x A 0]
set xb [resistor_x B 0]
rect metal1 [expr {$xa - 0.23}] -3.4 [expr {$xa + 0.23}] -0.24
vias 2 [expr {$xa - 0.18}] -3.4 [expr {$xa + 0.18}] -3.0
rect metal2 28.5 -3.4 [expr {$xa + 0.18}] -3.0
rect metal1 [expr {$xb - 0.23}] -4.4 [expr {$xb + 0.23}] -0.24
vias 2 [expr {$xb - 0.18}] -4.4 [expr {$xb + 0.18}] -4.0
rect metal2 28.5 -4.4 [expr {$xb + 0.18}] -4.0

# dummy resistors on vss
rect metal1 -1.1 -5.4 79.8 -5.0
rect metal1 -1.1 -5.4 -0.6 -0.6
foreach {xx side} {32 -1 78.5 1} {
    rect metal1 [expr {$xx - 0.23}] -5.0 [expr {$xx + 0.23}] -0.24
    if {$side < 0} {
        rect metal1 30.9 [expr {$top - 0.15}] [expr {$xx + 0.23}] [expr {$top + 0.15}]
        rect metal1 30.9 -5.0 31.2 [expr {$top + 0.15}]
    } else {
        rect metal1 [expr {$xx - 0.23}] [expr {$top - 0.15}] 79.8 [expr {$top + 0.15}]
        rect metal1 79.5 -5.0 79.8 [expr {$top + 0.15}]
    }
}

# ports
pin va metal2 28.5 -3.4 29.0 -3.0
pin vb metal2 28.5 -4.4 29.0 -4.0
pin vc metal2 30.0 50.0 30.4 50.5
pin vss metal1 -1.1 -5.4 -0.6 -4.9

select top cell
save curvature
gds write curvature.gds
quit -noprompt
