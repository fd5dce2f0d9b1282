proc u {v} { return [expr {round($v * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# square of size s centred on x y
proc dot {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from one metal up to another at x y, metals first
proc stack {x y from to} {
    set metals {li m1 m2 m3 m4 m5}
    set sizes {0.17 0.32 0.4 0.55 0.55 1.6}
    set vias {mcon via1 via2 via3 via4}
    set cuts {0.17 0.26 0.28 0.32 1.18}
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    for {set k $i} {$k <= $j} {incr k} { dot [lindex $metals $k] $x $y [lindex $sizes $k] }
    for {set k $i} {$k < $j} {incr k} { dot [lindex $vias $k] $x $y [lindex $cuts $k] }
}

proc tag {name layer x y {port 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$port > 0} { port make $port }
}

# generate one kit cell and return its name; magic reuses a cell of equal parameters
proc generate {device args} {
    if {[info exists ::generated($device,$args)]} { return $::generated($device,$args) }
    set params [dict merge [sky130::${device}_defaults] $args]
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sky130::$device scratch {*}$params
    select cell scratch
    delete
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} { return [set ::generated($device,$args) $cell] }
    }
    error "no cell generated for $device"
}

# flip: "" as generated, h mirrored east to west, v mirrored north to south
proc place {cell name x y {flip ""}} {
    getcell $cell {*}$flip child 0 0 parent [u $x] [u $y]
    identify $name
}
