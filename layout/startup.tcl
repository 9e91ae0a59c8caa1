# Start-up layout
#
# Nothing here is matched.  The 32 leakers ML0 to ML31 are folded into one column in the shared n-well, every
# second one mirrored so that each link between neighbours is a short jog at alternate ends.  QS and the kick
# devices MK and MK2 sit in the substrate below, inside a ring of substrate ties.

source [file join [file dirname [info script]] common.tcl]
npn_library
load startup

# place a generated MOS device with its centre at x y, mirrored left to right on request
proc mos {type name w l x y {mirror 0} {contacts 1}} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 topc $contacts botc $contacts
    select cell $name
    set bbox [box values]
    set half_x [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
    set half_y [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    move to [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]]
    if {$mirror} { sideways }
    select clear
}

# offset of the source and drain pads from a device centre, for gate length l
proc pad {l} { return [expr {$l / 2.0 + 0.22}] }

# widen both end pads of a narrow device outward to the minimum metal areas
proc end_pads {l x y} {
    foreach side {-1 1} {
        set inner [expr {$x + $side * ($l / 2.0 + 0.12)}]
        set outer [expr {$x + $side * ($l / 2.0 + 0.6)}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.105}] [expr {max($inner, $outer)}] [expr {$y + 0.105}]
        rect metal2 [expr {min($inner, $outer)}] [expr {$y - 0.16}] [expr {max($inner, $outer)}] [expr {$y + 0.16}]
    }
}

# leaker column, ML0 at the top, with a tie row across its middle for LU.a
set cx 30.0
set pitch 1.2
set edge [pad 50]
for {set i 0} {$i < 32} {incr i} {
    set y [expr {3.0 + (31 - $i) * $pitch + ($i <= 15 ? 1.6 : 0.0)}]
    mos sg13_hv_pmos ML$i 0.15 50 $cx $y [expr {$i % 2}] 0
    end_pads 50 $cx $y
    set leaker_y($i) $y
}
set y_mld [expr {$leaker_y(0) + 1.9}]
set ring_top [expr {$y_mld + 1.6}]

# n-well and its ties on vdd
rect nwell 1.7 -2.3 58.3 [expr {$y_mld + 3.0}]
hv_ntap 2.4 -1.6 57.6 -1.1
hv_ntap 2.4 $ring_top 57.6 [expr {$ring_top + 0.5}]
hv_ntap 2.4 -1.1 2.9 $ring_top
hv_ntap 57.1 -1.1 57.6 $ring_top
hv_ntap 2.9 [expr {$leaker_y(16) + 1.15}] 9.3 [expr {$leaker_y(16) + 1.65}]
hv_ntap 10.7 [expr {$leaker_y(16) + 1.15}] 57.1 [expr {$leaker_y(16) + 1.65}]

# links between neighbours, left for even drains and right for odd ones
for {set i 0} {$i < 31} {incr i} {
    set y1 $leaker_y([expr {$i + 1}])
    set y2 $leaker_y($i)
    if {$i % 2 == 0} {
        rect metal2 [expr {$cx - 25.6}] $y1 [expr {$cx - 25.3}] $y2
    } else {
        rect metal2 [expr {$cx + 25.3}] $y1 [expr {$cx + 25.6}] $y2
    }
}

# leaker gates joined by one poly strip, the narrow devices having no room for gate contacts of their own
rect poly 9.8 [expr {$leaker_y(31) - 0.6}] 10.2 $leaker_y(0)
rect poly 9.7 [expr {$leaker_y(31) - 1.0}] 10.3 [expr {$leaker_y(31) - 0.5}]
rect polycont 9.8 [expr {$leaker_y(31) - 0.95}] 10.2 [expr {$leaker_y(31) - 0.55}]
vias 2 9.75 [expr {$leaker_y(31) - 0.95}] 10.25 [expr {$leaker_y(31) - 0.55}]
rect metal2 9.7 -4.5 10.3 [expr {$leaker_y(31) - 0.5}]
vias 2 9.75 -4.45 10.25 -4.05

# MLD diode above the column, source on vdd
mos sg13_hv_pmos MLD 1 1 52.0 $y_mld 1
rect metal1 52.3 [expr {$y_mld + 0.4}] 52.84 [expr {$y_mld + 0.825}]
rect metal2 [expr {$cx + 25.3}] $leaker_y(0) [expr {$cx + 25.6}] $y_mld
rect metal2 52.64 [expr {$y_mld - 0.16}] [expr {$cx + 25.6}] [expr {$y_mld + 0.16}]
rect metal1 51.16 $y_mld 51.36 [expr {$ring_top + 0.25}]

# MS1 and MSD below the column: vdd, MS1, sr, MSD, s
set y_low 0.5
mos sg13_hv_pmos MS1 0.15 30 33.0 $y_low 1 0
end_pads 30 33.0 $y_low
mos sg13_hv_pmos MSD 1 1 51.0 $y_low 1
rect metal1 2.4 [expr {$y_low - 0.105}] [expr {33.0 - [pad 30]}] [expr {$y_low + 0.105}]
rect metal1 [expr {33.0 + [pad 30]}] [expr {$y_low - 0.105}] 50.46 [expr {$y_low + 0.105}]
rect metal1 51.3 [expr {$y_low + 0.4}] 51.84 [expr {$y_low + 0.825}]

# node s: MSD, the last leaker, QS collector and MK gate
set s_x 55.8
rect metal1 51.54 [expr {$y_low - 0.15}] [expr {$s_x + 0.3}] [expr {$y_low + 0.15}]
vias 2 $s_x [expr {$y_low - 0.2}] [expr {$s_x + 0.3}] [expr {$y_low + 0.2}]
rect metal2 $s_x -7.9 [expr {$s_x + 0.3}] [expr {$leaker_y(31) + 0.16}]
rect metal2 [expr {$cx + 25.3}] [expr {$leaker_y(31) - 0.16}] [expr {$s_x + 0.3}] [expr {$leaker_y(31) + 0.16}]
rect metal2 9.5 -7.9 [expr {$s_x + 0.3}] -7.6

# substrate ties around QS and MK
tie_ring ptap 2.0 -14.0 58.0 -4.5

# QS senses Q1's base
npn QS 10.0 -9.0
rect metal1 9.5 -7.9 10.5 -7.75
vias 2 9.55 -7.9 10.45 -7.6
rect metal1 9.5 -10.9 10.0 -10.02
vias 2 9.55 -10.85 9.95 -10.45
rect metal2 0.0 -10.85 9.95 -10.45
rect metal2 1.5 -9.3 10.0 -8.7
vias 2 1.55 -9.25 1.95 -8.75

# MK kick device: drain on vg, source on vss
mos sg13_hv_nmos MK 0.3 10 35.0 -10.0
end_pads 10 35.0 -10.0
rect metal2 34.8 -9.5 35.2 -7.6
rect metal1 [expr {35.0 + [pad 10]}] -10.105 58.5 -9.895

# MK2 below MK, gates joined: drain on vb, source on vss
mos sg13_hv_nmos MK2 0.3 10 35.0 -12.4
end_pads 10 35.0 -12.4
rect metal2 34.8 -11.9 35.2 -10.5
rect metal1 [expr {35.0 + [pad 10]}] -12.505 58.5 -12.295

# vb from MK2 drain to the left edge on Metal3
set vb_x [expr {35.0 - [pad 10] - 0.5}]
rect via2 [expr {$vb_x + 0.05}] -12.55 [expr {$vb_x + 0.35}] -12.25
rect metal3 0.0 -12.6 [expr {$vb_x + 0.4}] -12.2

# vg from MK drain up to MS1 gate on Metal3
set vg_x 28.6
rect metal2 $vg_x -10.16 [expr {35.0 - [pad 10]}] -9.84
rect metal2 $vg_x -10.3 [expr {$vg_x + 0.4}] -9.7
rect via2 [expr {$vg_x + 0.05}] -10.2 [expr {$vg_x + 0.35}] -9.8
rect metal3 $vg_x -10.3 [expr {$vg_x + 0.4}] [expr {$y_low + 1.0}]
rect poly [expr {$vg_x - 0.05}] [expr {$y_low + 0.2}] [expr {$vg_x + 0.45}] [expr {$y_low + 1.0}]
rect polycont $vg_x [expr {$y_low + 0.55}] [expr {$vg_x + 0.4}] [expr {$y_low + 0.95}]
vias 3 $vg_x [expr {$y_low + 0.55}] [expr {$vg_x + 0.4}] [expr {$y_low + 0.95}]

# ports
pin vdd metal1 57.1 [expr {$ring_top - 0.5}] 57.6 $ring_top
pin vss metal1 57.5 -14.5 58.5 -14.0
pin vg metal3 $vg_x -6.0 [expr {$vg_x + 0.4}] -5.5
pin va metal2 0.0 -10.85 0.5 -10.45
pin vb metal3 0.0 -12.6 0.5 -12.2

select top cell
save startup
gds write startup.gds
quit -noprompt
