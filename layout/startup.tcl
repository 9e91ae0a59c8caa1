# Start-up layout
#
# Nothing here is matched.  QS and the NMOS sit in the substrate at the bottom, and every PMOS sits in one
# vdd n-well above them.  The leaker ML runs straight along the top of that well in a tie ring of its own.
# Its 200 um gate sets the block width, because the kit allows no bend in a gate (Gat.f).  CS is placed over
# the left end of both tie rings, its top edge on the top of the ML ring, and grows downward with its size.
# Every position below follows from the sizes at the top, so those can change without redrawing.

source [file join [file dirname [info script]] common.tcl]
npn_library
load startup

# device sizes
set cs_size 6.0
set ms1_w 0.15
set ms1_l 45
set mkp2_w 3
set mkp2_l 10
set mkr_w 0.3
set mkr_l 10
set mk_w 3
set mk_l 10
set mk2_w 6
set mk2_l 10
set mkc_w 1
set mkc_l 2
set mxs_w 0.3
set mxs_l 10
set ml_l 200

# place a generated MOS device with its centre at x y
proc mos {type name w l x y {contacts 1}} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 topc $contacts botc $contacts
    select cell $name
    set bbox [box values]
    set half_x [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]
    set half_y [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]
    move to [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]]
    select clear
}

# offset of the source and drain strips from a device centre, for gate length l
proc strip {l} { return [expr {$l / 2.0 + 0.19}] }

# offset of the gate bars from a device centre, for width w
proc bar {w} { return [expr {$w / 2.0 + 0.22}] }

# half the height of a device with its gate bars
proc half {w} { return [expr {$w / 2.0 + 0.37}] }

# widen both end pads of a narrow device outward to the minimum metal areas
proc end_pads {l x y} {
    foreach side {-1 1} {
        set inner [expr {$x + $side * ($l / 2.0 + 0.12)}]
        set outer [expr {$x + $side * ($l / 2.0 + 0.6)}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.105}] [expr {max($inner, $outer)}] [expr {$y + 0.105}]
        rect metal2 [expr {min($inner, $outer)}] [expr {$y - 0.16}] [expr {max($inner, $outer)}] [expr {$y + 0.16}]
    }
}

# join a strip to the top gate bar on metal2, for a diode
proc diode {w l x y side} {
    set xs [expr {$x + $side * [strip $l]}]
    set xb [expr {$x + $side * ($l / 2.0 - 0.5)}]
    set yb [expr {$y + [bar $w]}]
    rect metal2 [expr {$xs - 0.1}] $y [expr {$xs + 0.1}] [expr {$yb + 0.145}]
    rect metal2 [expr {min($xs, $xb) - 0.1}] [expr {$yb - 0.145}] [expr {max($xs, $xb) + 0.1}] [expr {$yb + 0.145}]
}

# vertical metal2 wire of width 0.3 centred on x
proc wire2 {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# vertical metal3 wire centred on x
proc wire3 {x y1 y2} {
    rect metal3 [expr {$x - 0.18}] [expr {min($y1, $y2)}] [expr {$x + 0.18}] [expr {max($y1, $y2)}]
}

# run the s column up the left side through both rows
set s_x 2.85

# place QS, MKD, MK, MK2, MKC and MXS in a ring of substrate ties
set n_half [expr {max(3.555, [half $mk_w], [half $mk2_w])}]
set n_y [expr {1.4 + $n_half}]
set n_top [expr {$n_y + $n_half + 0.9}]
set qx 6.85
set qy [expr {$n_y - 0.225}]
set col_a [expr {$qx + 4.15}]
set kd_x [expr {$col_a + 1.5 + 5.0}]
set k_x [expr {$kd_x + 5.34 + 1.5 + $mk_l / 2.0 + 0.34}]
set col_b [expr {$k_x + $mk_l / 2.0 + 1.24}]
set k2_x [expr {$col_b + 1.74 + $mk2_l / 2.0}]
set kc_x [expr {$k2_x + $mk2_l / 2.0 + 1.68 + $mkc_l / 2.0}]
set xs_x [expr {$kc_x + $mkc_l / 2.0 + 1.68 + $mxs_l / 2.0}]
set n_right [expr {$xs_x + $mxs_l / 2.0 + 1.0}]
tie_ring ptap 1.2 0.5 $n_right $n_top
ptap $col_a 0.5 [expr {$col_a + 0.5}] $n_top
ptap $col_b 0.5 [expr {$col_b + 0.5}] $n_top

npn QS $qx $qy
mos sg13_hv_nmos MKD 0.3 10 $kd_x $n_y
end_pads 10 $kd_x $n_y
mos sg13_hv_nmos MK $mk_w $mk_l $k_x $n_y
mos sg13_hv_nmos MK2 $mk2_w $mk2_l $k2_x $n_y
mos sg13_hv_nmos MKC $mkc_w $mkc_l $kc_x $n_y
mos sg13_hv_nmos MXS $mxs_w $mxs_l $xs_x $n_y
end_pads $mxs_l $xs_x $n_y

# tie QS emitter and the MKD, MK and MK2 sources to the columns, the MXS source to the ring
rect metal2 $qx [expr {$qy - 0.3}] [expr {$col_a + 0.45}] [expr {$qy + 0.3}]
vias 2 [expr {$col_a + 0.05}] [expr {$qy - 0.25}] [expr {$col_a + 0.45}] [expr {$qy + 0.25}]
rect metal1 [expr {$col_a + 0.4}] [expr {$n_y - 0.105}] [expr {$kd_x - 5.12}] [expr {$n_y + 0.105}]
set tie [expr {min(1.0, $mk_w / 2.0 - 0.07)}]
rect metal1 [expr {$k_x + $mk_l / 2.0 + 0.04}] [expr {$n_y - $tie}] [expr {$col_b + 0.1}] [expr {$n_y + $tie}]
set tie [expr {min(1.0, $mk2_w / 2.0 - 0.07)}]
rect metal1 [expr {$col_b + 0.4}] [expr {$n_y - $tie}] [expr {$k2_x - $mk2_l / 2.0 - 0.04}] [expr {$n_y + $tie}]
rect metal1 [expr {$xs_x + $mxs_l / 2.0 + 0.12}] [expr {$n_y - 0.105}] [expr {$n_right + 0.1}] [expr {$n_y + 0.105}]

# take va from the QS base down to the bottom edge
rect metal1 [expr {$qx - 0.5}] [expr {$qy - 1.9}] $qx [expr {$qy - 1.02}]
vias 2 [expr {$qx - 0.45}] [expr {$qy - 1.85}] [expr {$qx - 0.05}] [expr {$qy - 1.45}]
rect metal2 [expr {$qx - 0.45}] 0.0 [expr {$qx - 0.05}] [expr {$qy - 1.45}]

# gather s above the row: QS collector, MKD as a diode, MK and MK2 gates, MXS drain
set s_bus [expr {$n_y + $n_half + 0.5}]
set xs_drain [expr {$xs_x - $mxs_l / 2.0}]
rect metal2 [expr {$s_x - 0.15}] [expr {$s_bus - 0.15}] [expr {$xs_drain - 0.12}] [expr {$s_bus + 0.15}]
vias 2 [expr {$qx - 0.45}] [expr {$qy + 1.1}] [expr {$qx + 0.45}] [expr {$qy + 1.4}]
wire2 $qx [expr {$qy + 1.1}] $s_bus
diode 0.3 10 $kd_x $n_y 1
rect metal2 [expr {$kd_x + 5.12}] [expr {$n_y - 0.16}] [expr {$kd_x + 5.6}] [expr {$s_bus + 0.15}]
wire2 $k_x [expr {$n_y + [bar $mk_w]}] $s_bus
wire2 $k2_x [expr {$n_y + [bar $mk2_w]}] $s_bus
rect metal2 [expr {$xs_drain - 0.6}] [expr {$n_y - 0.16}] [expr {$xs_drain - 0.12}] [expr {$s_bus + 0.15}]

# join MK2 to MKC on kc
set tie [expr {min(0.3, $mkc_w / 2.0 - 0.07)}]
rect metal1 [expr {$k2_x + $mk2_l / 2.0 + 0.04}] [expr {$n_y - $tie}] [expr {$kc_x - $mkc_l / 2.0 - 0.04}] [expr {$n_y + $tie}]

# lift the MK and MKC drains and the MKC gate to metal3
set vg_x [expr {$k_x - [strip $mk_l]}]
via via2 $vg_x $n_y
set k_drain [expr {$kc_x + [strip $mkc_l]}]
via via2 $k_drain $n_y
set lk_y [expr {$n_y + [bar $mkc_w]}]
via via2 $kc_x $lk_y

# place MS1 low in the vdd well, MLD, MKP1, MKP2 and MKR above it
set p_well [expr {$n_top + 1.7}]
set p_bottom [expr {$p_well + 1.12}]
set low_half [half $ms1_w]
set high_half [expr {max(0.87, [half $mkp2_w])}]
set low_y [expr {$p_bottom + 1.2 + $low_half}]
set high_y [expr {$low_y + $low_half + 1.2 + $high_half}]
set k_bus [expr {$high_y + $high_half + 0.5}]
set p_top [expr {$high_y + $high_half + 1.2}]

set s1_x [expr {$s_x + 1.0 + $ms1_l / 2.0}]
set ld_x 9.0
set kp1_x [expr {$ld_x + 12.44}]
set col_p [expr {$kp1_x + 6.26}]
set kp2_x [expr {$col_p + 1.74 + $mkp2_l / 2.0}]
set kr_x [expr {$kp2_x + $mkp2_l / 2.0 + 1.84 + $mkr_l / 2.0}]
set p_right [expr {max($s1_x + $ms1_l / 2.0 + 1.4, $kr_x + $mkr_l / 2.0 + 1.4)}]
rect nwell 0.0 $p_well [expr {$p_right + 1.12}] [expr {$p_top + 1.12}]
tie_ring hv_ntap 1.2 $p_bottom $p_right $p_top
hv_ntap $col_p [expr {$low_y + $low_half + 0.6}] [expr {$col_p + 0.5}] $p_top

mos sg13_hv_pmos MS1 $ms1_w $ms1_l $s1_x $low_y 0
end_pads $ms1_l $s1_x $low_y
mos sg13_hv_pmos MLD 0.3 10 $ld_x $high_y
end_pads 10 $ld_x $high_y
mos sg13_hv_pmos MKP1 1 10 $kp1_x $high_y
mos sg13_hv_pmos MKP2 $mkp2_w $mkp2_l $kp2_x $high_y
mos sg13_hv_pmos MKR $mkr_w $mkr_l $kr_x $high_y
end_pads $mkr_l $kr_x $high_y

# join the MS1 drain to the s column and its source to the ring
rect metal2 [expr {$s_x - 0.15}] [expr {$low_y - 0.16}] [expr {$s1_x - $ms1_l / 2.0 - 0.12}] [expr {$low_y + 0.16}]
rect metal1 [expr {$s1_x + $ms1_l / 2.0 + 0.12}] [expr {$low_y - 0.105}] [expr {$p_right + 0.1}] [expr {$low_y + 0.105}]

# wire MLD as a diode with its source on the ring
rect metal1 1.1 [expr {$high_y - 0.105}] [expr {$ld_x - 5.12}] [expr {$high_y + 0.105}]
diode 0.3 10 $ld_x $high_y 1

# tie the MKP1 and MKP2 sources to the column and wire MKP1 as a diode
rect metal1 [expr {$kp1_x + 5.04}] [expr {$high_y - 0.3}] [expr {$col_p + 0.1}] [expr {$high_y + 0.3}]
set tie [expr {min(1.0, $mkp2_w / 2.0 - 0.07)}]
rect metal1 [expr {$col_p + 0.4}] [expr {$high_y - $tie}] [expr {$kp2_x - $mkp2_l / 2.0 - 0.04}] [expr {$high_y + $tie}]
diode 1 10 $kp1_x $high_y -1

# tie the MKR source to the ring
rect metal1 [expr {$kr_x + $mkr_l / 2.0 + 0.12}] [expr {$high_y - 0.105}] [expr {$p_right + 0.1}] [expr {$high_y + 0.105}]

# run k on a metal2 line above MKP1, MKP2 and MKR from the MKC drain
wire2 $kp1_x [expr {$high_y + [bar 1]}] $k_bus
wire2 $kp2_x [expr {$high_y + [bar $mkp2_w]}] $k_bus
rect metal2 [expr {$kr_x - $mkr_l / 2.0 - 0.6}] [expr {$high_y - 0.16}] [expr {$kr_x - $mkr_l / 2.0 - 0.12}] [expr {$k_bus + 0.15}]
rect metal2 [expr {min($kp1_x, $k_drain) - 0.15}] [expr {$k_bus - 0.15}] [expr {max($kr_x - $mkr_l / 2.0 - 0.12, $k_drain + 0.15)}] [expr {$k_bus + 0.15}]
wire3 $k_drain $n_y $k_bus
via via2 $k_drain $k_bus

# bring vg from the MK drain up to a poly stub under the MS1 gate
# Draw MS1 without gate bars, because at w = 0.15 the generated bars come within 0.18 um of its strips.
set vg_contact [expr {$low_y - $ms1_w / 2.0 - 0.65}]
set vg_top [expr {min(max($vg_x, $s1_x - $ms1_l / 2.0 + 0.5), $s1_x + $ms1_l / 2.0 - 0.5)}]
set vg_jog [expr {$p_bottom - 1.2}]
wire3 $vg_x $n_y $vg_jog
rect metal3 [expr {min($vg_x, $vg_top) - 0.18}] [expr {$vg_jog - 0.18}] [expr {max($vg_x, $vg_top) + 0.18}] [expr {$vg_jog + 0.18}]
wire3 $vg_top $vg_jog $vg_contact
rect poly [expr {$vg_top - 0.25}] [expr {$vg_contact - 0.25}] [expr {$vg_top + 0.25}] $low_y
rect polycont [expr {$vg_top - 0.2}] [expr {$vg_contact - 0.2}] [expr {$vg_top + 0.2}] [expr {$vg_contact + 0.2}]
vias 3 [expr {$vg_top - 0.2}] [expr {$vg_contact - 0.2}] [expr {$vg_top + 0.2}] [expr {$vg_contact + 0.2}]
rect metal2 [expr {$vg_top - 0.2}] [expr {$vg_contact - 0.3}] [expr {$vg_top + 0.2}] [expr {$vg_contact + 0.3}]

# carry vg along the jog to the lower gate bar of MKR
set kr_gate [expr {$high_y - [bar $mkr_w]}]
rect metal3 [expr {min($vg_x, $kr_x) - 0.18}] [expr {$vg_jog - 0.18}] [expr {max($vg_x, $kr_x) + 0.18}] [expr {$vg_jog + 0.18}]
wire3 $kr_x $vg_jog $kr_gate
via via2 $kr_x $kr_gate

# take the MXS gate up to the MKP2 drain on metal3 and across on metal4
set x_drain [expr {$kp2_x + [strip $mkp2_l]}]
set xs_gate [expr {$n_y + [bar $mxs_w]}]
via via2 $xs_x $xs_gate
wire3 $xs_x $xs_gate $high_y
via via3 $xs_x $high_y
rect metal4 [expr {$x_drain - 0.18}] [expr {$high_y - 0.18}] [expr {$xs_x + 0.18}] [expr {$high_y + 0.18}]
via via2 $x_drain $high_y
via via3 $x_drain $high_y
rect metal3 [expr {$x_drain - 0.18}] [expr {$high_y - 0.3}] [expr {$x_drain + 0.18}] [expr {$high_y + 0.3}]

# place ML above the well in a second ring that shares the top side of the first
set lk_bus [expr {$p_top + 1.0}]
set ml_y [expr {$lk_bus + 1.0}]
set ml_x [expr {2.7 + $ml_l / 2.0 + 0.6}]
set ml_top [expr {$ml_y + 1.75}]
set ml_right [expr {$ml_x + $ml_l / 2.0 + 1.5}]
rect nwell 0.0 [expr {$p_top - 0.62}] [expr {$ml_right + 1.12}] [expr {$ml_top + 1.12}]
tie_ring hv_ntap 1.2 [expr {$p_top + 0.5}] $ml_right $ml_top
mos sg13_hv_pmos ML 0.15 $ml_l $ml_x $ml_y 0
end_pads $ml_l $ml_x $ml_y

# contact the ML gate from a poly stub above the QS base
set va_x [expr {$qx - 0.25}]
set tab [expr {$ml_y + 0.725}]
rect poly [expr {$va_x - 0.25}] $ml_y [expr {$va_x + 0.25}] [expr {$tab + 0.25}]
rect polycont [expr {$va_x - 0.2}] [expr {$tab - 0.2}] [expr {$va_x + 0.2}] [expr {$tab + 0.2}]
vias 3 [expr {$va_x - 0.2}] [expr {$tab - 0.2}] [expr {$va_x + 0.2}] [expr {$tab + 0.2}]
rect metal2 [expr {$va_x - 0.3}] [expr {$tab - 0.2}] [expr {$va_x + 0.3}] [expr {$tab + 0.2}]

# run va up from the QS base to the ML gate on metal3
set va_foot [expr {$qy - 2.4}]
via via2 $va_x $va_foot
wire3 $va_x $va_foot $tab

# run lk0 on a metal2 line from the MLD drain past the MKC gate to the ML source
set ml_end [expr {$ml_x + $ml_l / 2.0}]
rect metal2 [expr {$ld_x + 5.12}] [expr {$high_y - 0.16}] [expr {$ld_x + 5.6}] [expr {$lk_bus + 0.15}]
rect metal2 [expr {$ld_x + 5.12}] [expr {$lk_bus - 0.15}] [expr {$ml_end + 0.6}] [expr {$lk_bus + 0.15}]
rect metal2 [expr {$ml_end + 0.12}] [expr {$lk_bus - 0.15}] [expr {$ml_end + 0.6}] $ml_y
wire3 $kc_x $lk_y $lk_bus
via via2 $kc_x $lk_bus

# extend the s column up to the ML drain
wire2 $s_x [expr {$s_bus - 0.15}] $ml_y

# place CS over the left end of both rings with s on its bottom plate
set cs_x 2.2
set cs_y [expr {$ml_top + 0.5 - $cs_size - 1.2}]
set cs_mid [expr {$cs_y + ($cs_size + 1.2) / 2.0}]
box values [um $cs_x] [um $cs_y] [um $cs_x] [um $cs_y]
magic::gencell sg13g2::cap_cmim CS w $cs_size l $cs_size
via via2 $s_x $cs_mid
via via3 $s_x $cs_mid
via via4 $s_x $cs_mid
rect metal3 [expr {$s_x - 0.18}] [expr {$cs_mid - 0.3}] [expr {$s_x + 0.18}] [expr {$cs_mid + 0.3}]
rect metal4 [expr {$s_x - 0.18}] [expr {$cs_mid - 0.3}] [expr {$s_x + 0.18}] [expr {$cs_mid + 0.3}]

# bring the top plate out to the left ring of the vdd well
set ring_x 0.95
via via1 $ring_x $cs_mid
via via2 $ring_x $cs_mid
via via3 $ring_x $cs_mid
via via4 $ring_x $cs_mid
via via5 $ring_x $cs_mid 0.31
rect metal2 [expr {$ring_x - 0.18}] [expr {$cs_mid - 0.3}] [expr {$ring_x + 0.18}] [expr {$cs_mid + 0.3}]
rect metal3 [expr {$ring_x - 0.18}] [expr {$cs_mid - 0.3}] [expr {$ring_x + 0.18}] [expr {$cs_mid + 0.3}]
rect metal4 [expr {$ring_x - 0.18}] [expr {$cs_mid - 0.3}] [expr {$ring_x + 0.18}] [expr {$cs_mid + 0.3}]
rect metal6 [expr {$ring_x - 0.82}] [expr {$cs_mid - 0.82}] [expr {$cs_x + 1.5}] [expr {$cs_mid + 0.82}]

# label ports
set p_corner [expr {$p_top + 0.5}]
pin vdd metal1 0.7 $p_top 1.2 $p_corner
pin vss metal1 [expr {$n_right}] 0.0 [expr {$n_right + 0.5}] 0.5
pin vg metal3 [expr {$vg_x - 0.18}] [expr {$n_top + 0.8}] [expr {$vg_x + 0.18}] [expr {$n_top + 1.2}]
pin va metal2 [expr {$qx - 0.45}] 0.0 [expr {$qx - 0.05}] 0.4
pin x metal2 [expr {$x_drain - 0.1}] [expr {$high_y - 0.2}] [expr {$x_drain + 0.1}] [expr {$high_y + 0.2}]

select top cell
save startup
gds write startup.gds
quit -noprompt
