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

# vias from one metal up to another at x y, metals first, with n cuts a level in a
# row along x or y
proc stack {x y from to {n 1} {along x}} {
    set metals {li m1 m2 m3 m4 m5}
    set sizes {0.17 0.32 0.4 0.55 0.55 1.6}
    set vias {mcon via1 via2 via3 via4}
    # magic's cut rule a via level: border, cut, spacing
    set rules {{0 0.17 0.19} {0.055 0.15 0.17} {0.04 0.2 0.2} {0.06 0.2 0.2} {0.19 0.8 0.8}}
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    for {set k $i} {$k < $j} {incr k} {
        lassign [lindex $rules $k] border cut space
        set width($k) [expr {2 * $border + $cut}]
        set length($k) [expr {2 * $border + $n * $cut + ($n - 1) * $space}]
    }
    for {set k $i} {$k <= $j} {incr k} {
        set size [lindex $sizes $k]
        set long $size
        foreach v [list [expr {$k - 1}] $k] {
            if {![info exists length($v)]} continue
            set long [expr {max($long, $length($v) + max(0, $size - $width($v)))}]
        }
        bar [lindex $metals $k] $x $y $long $size $along
    }
    for {set k $i} {$k < $j} {incr k} {
        bar [lindex $vias $k] $x $y $length($k) $width($k) $along
    }
}

# supply straps and risers take two cuts at every via level
proc strap {x y from to {along x}} { stack $x $y $from $to 2 $along }

# rectangle centred on x y, long along x or y
proc bar {layer x y long across along} {
    if {$along eq "y"} { lassign [list $long $across] across long }
    rect $layer [expr {$x - $long / 2.0}] [expr {$y - $across / 2.0}] \
        [expr {$x + $long / 2.0}] [expr {$y + $across / 2.0}]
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
