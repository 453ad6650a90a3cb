# Layout drawing helpers, coordinates in um on the 5 nm grid

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    set xl [grid [expr {min($x1, $x2)}]]
    set xh [grid [expr {max($x1, $x2)}]]
    set yl [grid [expr {min($y1, $y2)}]]
    set yh [grid [expr {max($y1, $y2)}]]
    box ${xl}um ${yl}um ${xh}um ${yh}um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Each via gets square landing pads on both metals, so the enclosure rules hold in every direction.
proc via {type x y} {
    lassign [dict get {via1 {0.13 0.16 metal1 metal2} via2 {0.15 0.2 metal2 metal3} via3 {0.16 0.22 metal3 metal4}} $type] h pad lower upper
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Drop from metal2 to metal4 through an offset via2 and via3, since the two are not stacked.
proc drop4 {x y} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.85}]
    via via3 $x [expr {$y + 0.6}]
}

proc pin {name index layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name center $layer
    port make $index
}
