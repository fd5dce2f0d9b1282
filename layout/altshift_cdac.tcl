set pitch_x 6.0
set pitch_y 4.54
set pitch_bridge 4.8
set bridge_l 3.255

# placement map, north row first, columns west to east
set map {
    {B16 B32 B16 B32 S4 L8 B32 B8 B32}
    {B32 B8 B32 L8 S4 L8 B16 B32 B16}
    {B32 B32 B8 L4 S2 L8 B32 B16 B32}
    {B16 B16 B32 L2 S1 L4 B32 B32 B8}
    {B32 B32 B16 L1 CB LD B16 B32 B32}
    {B8 B32 B32 L4 SX L2 B32 B16 B16}
    {B32 B16 B32 L8 S2 L4 B8 B32 B32}
    {B16 B32 B16 L8 S4 L8 B32 B8 B32}
    {B32 B8 B32 L8 S4 B32 B16 B32 B16}
}
set groups {S1 SX S2 S4 B8 B16 B32 L1 L2 L4 L8 LD}
array set top_net {S1 top SX top S2 top S4 top B8 topl B16 topl B32 topl
    L1 lnode L2 lnode L4 lnode L8 lnode LD lnode CB top}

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

proc place {cell name x y {flip 0}} {
    if {$flip} {
        getcell $cell h child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
    identify $name
}

# column x, row y (row 5 holds the bridge and sits 4.8 um from its neighbours)
proc col_x {c} { return [expr {($c - 5) * $::pitch_x}] }
proc row_y {r} {
    set k [expr {abs($r - 5)}]
    if {$k == 0} { return 0.0 }
    set y [expr {$::pitch_bridge + ($k - 1) * $::pitch_y}]
    return [expr {$r > 5 ? $y : -$y}]
}
# odd columns have the bottom contact on the east, even ones are mirrored
proc side {c} { return [expr {$c % 2 ? 1 : -1}] }

# magic writes every cell into the working folder, so work in build/layout
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag] altshift_cdac.gds
load altshift_cdac
snap internal

set unit [generate sky130_fd_pr__cap_mim_m3_1 w 3 l 3]
set bridge [generate sky130_fd_pr__cap_mim_m3_1 w 3 l $bridge_l]

# sites: active 1..9, dummies on 0 and 10
for {set r 0} {$r <= 10} {incr r} {
    for {set c 0} {$c <= 10} {incr c} {
        if {$r >= 1 && $r <= 9 && $c >= 1 && $c <= 9} {
            set g [lindex $map [expr {9 - $r}] [expr {$c - 1}]]
        } else {
            set g DUMMY
        }
        set site($c,$r) $g
        set cell [expr {$g eq "CB" ? $bridge : $unit}]
        place $cell xc_${c}_${r} [col_x $c] [row_y $r] [expr {[side $c] < 0}]
    }
}

# centroids of the capm centres
puts "group  units  dx/pitch_x  dy/pitch_y"
foreach g [concat $groups CB] {
    set n 0; set sx 0.0; set sy 0.0
    foreach key [array names site] {
        if {$site($key) ne $g} continue
        lassign [split $key ,] c r
        set sx [expr {$sx + [col_x $c] - 0.73 * [side $c]}]
        set sy [expr {$sy + [row_y $r]}]
        incr n
    }
    puts [format "%-5s %5d  %+10.3f  %+10.3f" $g $n \
        [expr {$sx / $n / $pitch_x}] [expr {$sy / $n / $pitch_y}]]
}

# dummies: both plates on vss through metal4 links
for {set r 0} {$r <= 10} {incr r} {
    for {set c 0} {$c <= 10} {incr c} {
        if {$site($c,$r) ne "DUMMY"} continue
        set x [col_x $c]; set y [row_y $r]; set s [side $c]
        rect m4 [expr {$x + 0.5 * $s}] [expr {$y - 0.3}] [expr {$x + 2.0 * $s}] [expr {$y + 0.3}]
        if {($r == 0 || $r == 10) && $c < 10} {
            rect m4 [expr {$x + 2.0}] [expr {$y - 0.3}] [expr {[col_x [expr {$c + 1}]] - 2.0}] [expr {$y + 0.3}]
        }
        if {($c == 0 || $c == 10) && $r < 10} {
            set px [expr {$x - 0.73 * $s}]
            rect m4 [expr {$px - 0.3}] [expr {$y + 1.0}] [expr {$px + 0.3}] [expr {[row_y [expr {$r + 1}]] - 1.0}]
        }
    }
}

# top plates: one via4 on every active pad, metal5 tracks over each column's own units
proc track {x y1 y2} { rect m5 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $y2 }
for {set r 1} {$r <= 9} {incr r} {
    for {set c 1} {$c <= 9} {incr c} {
        dot via4 [expr {[col_x $c] - 0.73 * [side $c]}] [row_y $r] 1.18
    }
}
proc pad_x {c} { return [expr {[col_x $c] - 0.73 * [side $c]}] }

set y0 32.0
set bus_y 35.4
foreach c {1 2 3 7 8 9} {
    track [pad_x $c] [expr {[row_y 1] - 0.8}] [expr {$bus_y + 0.8}]
}
rect m5 [expr {[pad_x 1] - 0.8}] [expr {$bus_y - 0.8}] [expr {[pad_x 9] + 0.8}] [expr {$bus_y + 0.8}]
rect m5 [expr {[pad_x 3] - 0.8}] [expr {[row_y 9] - 0.8}] [expr {[pad_x 4] + 0.8}] [expr {[row_y 9] + 0.8}]
rect m5 [expr {[pad_x 6] - 0.8}] [expr {[row_y 1] - 0.8}] [expr {[pad_x 7] + 0.8}] [expr {[row_y 1] + 0.8}]
tag topl metal5 [pad_x 1] $bus_y

track [pad_x 5] [expr {[row_y 1] - 0.8}] [expr {$y0 + 0.8}]
tag top metal5 [pad_x 5] [expr {[row_y 3] + 2.0}] 1

# lnode: column 4 runs south to a spine over the dummy row, column 6 passes its
# large-side unit on the west and meets the bridge's bottom contact in the centre row
set detour_x1 [expr {[col_x 6] - 3.4}]
set detour_x2 [expr {[col_x 6] - 1.8}]
track [pad_x 4] [expr {[row_y 0] - 0.8}] [expr {[row_y 8] + 0.8}]
track [pad_x 6] [expr {[row_y 2] - 0.8}] [expr {[row_y 9] + 0.8}]
rect m5 $detour_x1 [expr {[row_y 0] - 0.8}] $detour_x2 [expr {[row_y 2] + 0.8}]
rect m5 $detour_x1 [expr {[row_y 2] - 0.8}] [expr {[pad_x 6] + 0.8}] [expr {[row_y 2] + 0.8}]
rect m5 [expr {[pad_x 4] - 0.8}] [expr {[row_y 0] - 0.8}] $detour_x2 [expr {[row_y 0] + 0.8}]
dot via4 [expr {[col_x 5] + 2.52}] 0 1.18
rect m5 [expr {[col_x 5] + 1.81}] -0.8 [expr {[pad_x 6] + 0.8}] 0.8
tag lnode metal5 [pad_x 6] [expr {[row_y 7] + 2.0}]

# bottom plates: via2 beside each unit's contact onto a metal2 line a group in
# every row, metal1 buses a group on the west edge
set slots {-1.25 -0.75 -0.25 0.25 0.75 1.25}
set bus_west -35.0
for {set k 0} {$k < [llength $groups]} {incr k} {
    set bus([lindex $groups $k]) [expr {$bus_west - 0.8 * $k}]
}
for {set r 1} {$r <= 9} {incr r} {
    set present {}
    foreach g $groups {
        for {set c 1} {$c <= 9} {incr c} {
            if {$site($c,$r) eq $g} { lappend present $g; break }
        }
    }
    foreach g $present {
        set y [expr {[row_y $r] + [lindex $slots [lsearch $present $g]]}]
        set east -1000
        for {set c 1} {$c <= 9} {incr c} {
            if {$site($c,$r) ne $g} continue
            set vx [expr {[col_x $c] + 1.14 * [side $c]}]
            dot via2 $vx $y 0.28
            set east [expr {max($east, $vx + 0.14)}]
        }
        rect m2 [expr {$bus($g) - 0.25}] [expr {$y - 0.14}] $east [expr {$y + 0.14}]
        dot m1 $bus($g) $y 0.4
        dot via1 $bus($g) $y 0.26
        lappend bus_rows($g) $y
    }
}
set port 3
foreach g {S1 S2 S4 SX B8 B16 B32 L1 L2 L4 L8 LD} {
    set x $bus($g)
    set ys [lsort -real $bus_rows($g)]
    rect m1 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 1.5}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    tag b_[string tolower $g] metal1 $x [expr {[lindex $ys 0] - 1.3}] $port
    incr port
}

# substrate ring around the array, tied to the dummies on the east side
set ring_x 34.0
set ring_y 26.0
foreach {x1 y1 x2 y2} [list -$ring_x -$ring_y $ring_x -$ring_y  -$ring_x $ring_y $ring_x $ring_y] {
    rect psubdiff [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect li [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect psubdiffcont [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y2 + 0.085}]
}
foreach x [list -$ring_x $ring_x] {
    rect psubdiff [expr {$x - 0.25}] [expr {-$ring_y - 0.25}] [expr {$x + 0.25}] [expr {$ring_y + 0.25}]
    rect li [expr {$x - 0.25}] [expr {-$ring_y - 0.25}] [expr {$x + 0.25}] [expr {$ring_y + 0.25}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {-$ring_y + 0.5}] [expr {$x + 0.085}] [expr {$ring_y - 0.5}]
}
rect m4 [expr {[col_x 10] + 1.5}] -0.3 [expr {$ring_x + 0.3}] 0.3
foreach layer {m1 m2 m3} { dot $layer $ring_x 0 0.4 }
dot mcon $ring_x 0 0.17
dot via1 $ring_x 0 0.26
dot via2 $ring_x 0 0.28
dot via3 $ring_x 0 0.32
rect m1 [expr {$ring_x - 0.2}] 0 [expr {$ring_x + 0.2}] 2.0
tag vss metal1 $ring_x 1.5 19

# switches above the array: x, gate net, west and east diffusion nets
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt
set devices {
    xminvn  nfet 0.42 -10.5 shift_clamped vss dummy_gate
    xmclamp nfet 0.42  -8.0 vdd g_shift shift_clamped
    xmrst   nfet 1     -5.5 g_rst vcm top
    xmdummy nfet 0.42  -3.0 dummy_gate top top
    xmshift nfet 0.84   1.5 g_shift top topl
    xminvp  pfet 0.84   6.5 shift_clamped vdd dummy_gate
}
set north {g_shift dummy_gate shift_clamped g_rst vdd}
set south {vcm g_shift shift_clamped dummy_gate vdd}
foreach {name kind w x gate west east} $devices {
    set cell [generate [set $kind] w $w l 0.15 botc 0]
    place $cell $name $x $y0
    set pad [expr {$w / 2 + ($kind eq "pfet" ? 0.435 : 0.39)}]
    set ring [expr {$w / 2 + ($kind eq "pfet" ? 0.915 : 0.87)}]

    set ry [expr {$y0 + 1.7 + 0.6 * [lsearch $north $gate]}]
    rect m1 [expr {$x - 0.145}] [expr {$y0 + $pad - 0.1}] [expr {$x + 0.145}] [expr {$ry + 0.16}]
    dot m1 $x $ry 0.32
    dot via1 $x $ry 0.26
    lappend taps(n,$gate) $x

    foreach net [list $west $east] dx {-0.22 0.22} {
        set sx [expr {$x + $dx}]
        if {$net in {top topl}} continue
        if {$net in {vss vdd}} {
            rect m1 [expr {$sx - 0.115}] [expr {$y0 - $w / 2}] [expr {$sx + 0.115}] [expr {$y0 - $ring}]
            dot mcon $sx [expr {$y0 - $ring + 0.085}] 0.17
        }
        if {$net eq "vss"} continue
        set ry [expr {$y0 - 1.9 - 0.6 * [lsearch $south $net]}]
        rect m1 [expr {$sx - 0.115}] [expr {$y0 - $w / 2}] [expr {$sx + 0.115}] $ry
        dot m1 $sx $ry 0.32
        dot via1 $sx $ry 0.26
        lappend taps(s,$net) $sx
    }
}

# top joins the reset, the dummy and the shift switch, then climbs to its track
rect m1 -5.395 [expr {$y0 - 0.15}] 1.395 [expr {$y0 + 0.15}]
foreach layer {m1 m2 m3} { dot $layer [pad_x 5] $y0 0.4 }
dot via1 [pad_x 5] $y0 0.26
dot via2 [pad_x 5] $y0 0.28
dot via3 [pad_x 5] $y0 0.32
dot via4 [pad_x 5] $y0 1.18

# topl from the shift switch up to the bus
set topl_x 3.6
rect m1 1.605 [expr {$y0 - 0.15}] $topl_x [expr {$y0 + 0.15}]
foreach layer {m1 m2 m3} { dot $layer $topl_x $y0 0.4 }
dot via1 $topl_x $y0 0.26
dot via2 $topl_x $y0 0.28
dot via3 $topl_x $y0 0.32
dot via4 $topl_x $y0 1.18
track $topl_x [expr {$y0 - 0.8}] $bus_y

# gate rails to the north, diffusion rails to the south, metal3 risers on the west
array set riser {g_shift -12.2 shift_clamped -12.9 dummy_gate -13.6 vdd -14.3}
foreach side {n s} nets [list $north $south] {
    foreach net $nets {
        set k [lsearch $nets $net]
        set ry [expr {$side eq "n" ? $y0 + 1.7 + 0.6 * $k : $y0 - 1.9 - 0.6 * $k}]
        set xs $taps($side,$net)
        if {[info exists riser($net)]} {
            lappend xs $riser($net)
            dot m2 $riser($net) $ry 0.4
            dot via2 $riser($net) $ry 0.28
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 1.2}] [expr {$ry - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ry + 0.15}]
        set rail($side,$net) $ry
    }
}
foreach net [array names riser] {
    rect m3 [expr {$riser($net) - 0.2}] $rail(s,$net) [expr {$riser($net) + 0.2}] $rail(n,$net)
}
tag vcm metal2 [expr {[lindex $taps(s,vcm) 0] - 0.9}] $rail(s,vcm) 2
tag g_rst metal2 [expr {[lindex $taps(n,g_rst) 0] - 0.9}] $rail(n,g_rst) 15
tag g_shift metal2 [expr {$riser(g_shift) - 0.9}] $rail(n,g_shift) 16
tag vdd metal2 [expr {$riser(vdd) - 0.9}] $rail(n,vdd) 18

# both guard rings at the source ends reach the array's substrate ring
rect li -11.375 [expr {$y0 - 1.08}] -11.205 [expr {$ring_y + 0.1}]

# lsb-node reset below the array
set lrst_y -31.0
set cell [generate $nfet w 0.42 l 0.15 botc 0]
place $cell xmlrst 0 $lrst_y
rect m1 -0.145 [expr {$lrst_y + 0.5}] 0.145 [expr {$lrst_y + 1.55}]
rect m1 -0.145 [expr {$lrst_y + 1.25}] 2.6 [expr {$lrst_y + 1.55}]
tag lrst metal1 2.4 [expr {$lrst_y + 1.4}] 17
rect m1 0.105 [expr {$lrst_y - 0.21}] 0.335 [expr {$lrst_y - 1.08}]
dot mcon 0.22 [expr {$lrst_y - 1.08 + 0.085}] 0.17
rect li 0.6 [expr {$lrst_y + 0.9}] 0.85 [expr {-$ring_y}]
set stack_y -27.8
dot m1 -0.22 $lrst_y 0.32
dot via1 -0.22 $lrst_y 0.26
rect m2 -0.35 $lrst_y -0.09 $stack_y
foreach layer {m2 m3} { dot $layer -0.22 $stack_y 0.4 }
dot via2 -0.22 $stack_y 0.28
dot via3 -0.22 $stack_y 0.32
dot via4 -0.22 $stack_y 1.18
rect m5 -1.02 [expr {$stack_y - 0.8}] 0.58 [expr {[row_y 0] - 0.8}]

select top cell
puts "size_um [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] x [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}]"
writeall force
gds write altshift_cdac.gds
quit -noprompt
