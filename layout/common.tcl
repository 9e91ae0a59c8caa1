# Shared layout procedures

set pdk $::env(PDK_ROOT)/ihp-sg13g2

proc um {v} { return "${v}um" }

# paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square via (or any layer) centred on x y
proc via {layer x y {half 0.18}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stack of vias from metal1 up to the given metal (2 or 3)
proc vias {top x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    if {$top >= 3} { rect via2 $x1 $y1 $x2 $y2 }
    if {$top >= 4} { rect via3 $x1 $y1 $x2 $y2 }
}

# substrate tie with contacts under metal1
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# n-well tie for thick-oxide devices, which needs 0.62 um of n-well around it
proc hv_ntap {x1 y1 x2 y2} {
    rect hvnsubdiff $x1 $y1 $x2 $y2
    rect hvnsubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# closed ring of ties of the given kind, inner edge on the given box
proc tie_ring {tie x1 y1 x2 y2 {width 0.5}} {
    $tie [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    $tie [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    $tie [expr {$x1 - $width}] $y1 $x1 $y2
    $tie $x2 $y1 [expr {$x2 + $width}] $y2
}

# load the kit's npn13G2 cell once, keeping its layers as drawn
proc npn_library {} {
    global pdk
    gds readonly true
    gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
}

# place one npn13G2 unit with its origin (emitter centre) at x y
proc npn {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell npn13G2 child 0 0
    identify $name
}

# place one rppd unit, 0.5 um wide, centred on x with its body from y up
proc rppd {name x y l} {
    box values [um [expr {$x - 0.25}]] [um [expr {$y - 0.43}]] [um [expr {$x - 0.25}]] [um [expr {$y - 0.43}]]
    magic::gencell sg13g2::rppd $name w 0.5 l $l bar 0 guard 0
    # widen the generated Metal2 end pads to the minimum area
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.5}] [expr {$x + 0.18}] [expr {$y - 0.05}]
    rect metal2 [expr {$x - 0.18}] [expr {$y + $l + 0.05}] [expr {$x + 0.18}] [expr {$y + $l + 0.5}]
}

# join two interleaved series chains of rppd units whose bodies start at y 0, ends alternating
# top and bottom: chain A on Metal2 next to the pads, chain B one track further out
proc chain_links {x_of links length} {
    set top [expr {$length + 0.24}]
    for {set i 0} {$i < $links} {incr i} {
        set xa [$x_of A $i]
        set xa2 [$x_of A [expr {$i + 1}]]
        set xb [$x_of B $i]
        set xb2 [$x_of B [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set pad $top
            set side 1
        } else {
            set pad -0.24
            set side -1
        }
        set near [expr {$pad + $side * 0.55}]
        set far [expr {$pad + $side * 0.95}]
        rect metal2 [expr {$xa - 0.18}] [expr {min($pad, $far)}] [expr {$xa + 0.18}] [expr {max($pad, $far)}]
        rect metal2 [expr {$xa2 - 0.18}] [expr {min($pad, $far)}] [expr {$xa2 + 0.18}] [expr {max($pad, $far)}]
        rect metal2 [expr {$xa - 0.18}] [expr {min($near, $far)}] [expr {$xa2 + 0.18}] [expr {max($near, $far)}]
        set inner [expr {$pad + $side * 1.45}]
        set outer [expr {$pad + $side * 1.85}]
        foreach xx [list $xb $xb2] {
            rect metal1 [expr {$xx - 0.23}] [expr {min($pad, $outer)}] [expr {$xx + 0.23}] [expr {max($pad, $outer)}]
            vias 2 [expr {$xx - 0.18}] [expr {min($inner, $outer)}] [expr {$xx + 0.18}] [expr {max($inner, $outer)}]
        }
        rect metal2 [expr {$xb - 0.18}] [expr {min($inner, $outer)}] [expr {$xb2 + 0.18}] [expr {max($inner, $outer)}]
    }
}

# label a port on a small square of metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
