# Arcrest layout drawing helpers

# Shapes, vias and placed cells
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y} {
    set lower [expr {$level == 1 ? "metal1" : "metal$level"}]
    set upper metal[expr {$level + 1}]
    pad $lower $x $y 0.2
    pad $upper $x $y 0.2
    pad via$level $x $y 0.1
}

proc via_top {x y} {
    pad metal5 $x $y 0.5
    pad metal6 $x $y 0.9
    pad via5 $x $y 0.31
}

proc place {cell name x y {orient ""}} {
    box values $x $y $x $y
    getcell $cell {*}$orient child 0 0 parent $x $y
    identify $name
}

# Labels, and ports when a port number is given
proc label_on {name layer x1 y1 x2 y2 {port 0}} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    if {$port > 0} {
        port make $port
    }
}

# Substrate and well ties, as contact strips with their implant and Metal1
proc ptap {x1 x2 y} {
    rect psc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect psd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 - 0.07}] [expr {$y - 0.25}] [expr {$x2 + 0.07}] [expr {$y + 0.25}]
}

proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 - 0.07}] [expr {$y - 0.25}] [expr {$x2 + 0.07}] [expr {$y + 0.25}]
}
