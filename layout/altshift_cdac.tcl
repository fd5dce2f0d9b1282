set pitch_x 6.0
set pitch_y 4.54
set pitch_bridge 4.8
set gap_centre 7.0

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

source [file join [file dirname [info script]] draw.tcl]

# The generated unit's capm is 0.73 um west of the cell origin, with the bottom contact
# on the east. Columns face strip to strip in pairs, and the centre column faces east
# so that every capm centre is point-symmetric about the centre unit.
proc side {c} { return [lindex {-1 1 -1 1 -1 1 1 -1 1 -1 1} $c] }
proc cap_x {c} {
    if {$c < 5} { return [expr {-[cap_x [expr {10 - $c}]]}] }
    if {$c == 5} { return 0.0 }
    return [expr {$::gap_centre + 0.73 + ($c - 6) * $::pitch_x - 0.73 * [side $c]}]
}
proc col_x {c} { return [expr {[cap_x $c] + 0.73 * [side $c]}] }

# row 5 holds the bridge and sits 4.8 um from its neighbours
proc row_y {r} {
    set k [expr {abs($r - 5)}]
    if {$k == 0} { return 0.0 }
    set y [expr {$::pitch_bridge + ($k - 1) * $::pitch_y}]
    return [expr {$r > 5 ? $y : -$y}]
}

# magic writes every cell into the working folder, so work in build/layout
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag] altshift_cdac.gds
load altshift_cdac
snap internal

set unit [generate sky130_fd_pr__cap_mim_m3_1 w 3 l 3]
# bridge size from the array's generator
set param [open ../../cells/altshift_cdac.param]
set sizes [read $param]
close $param
if {![regexp {bridge_w=([0-9.]+) bridge_l=([0-9.]+)} $sizes -> bridge_w bridge_l]} {
    error "cells/altshift_cdac.param holds no bridge size"
}
set bridge [generate sky130_fd_pr__cap_mim_m3_1 w $bridge_w l $bridge_l]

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
        place $cell xc_${c}_${r} [col_x $c] [row_y $r] [expr {[side $c] < 0 ? "h" : ""}]
    }
}

# centroids of the capm centres
puts "group  units  dx/pitch_x  dy/pitch_y"
foreach g [concat $groups CB] {
    set n 0; set sx 0.0; set sy 0.0
    foreach key [array names site] {
        if {$site($key) ne $g} continue
        lassign [split $key ,] c r
        set sx [expr {$sx + [cap_x $c]}]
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
            set px [cap_x $c]
            rect m4 [expr {$px - 0.3}] [expr {$y + 1.0}] [expr {$px + 0.3}] [expr {[row_y [expr {$r + 1}]] - 1.0}]
        }
    }
}

# top plates: one via4 on every active pad, metal5 tracks over each column's own units
proc track {x y1 y2} { rect m5 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $y2 }
proc jog {x1 x2 y} { rect m5 [expr {$x1 - 0.8}] [expr {$y - 0.8}] [expr {$x2 + 0.8}] [expr {$y + 0.8}] }
for {set r 1} {$r <= 9} {incr r} {
    for {set c 1} {$c <= 9} {incr c} {
        dot via4 [cap_x $c] [row_y $r] 1.18
    }
}

set y0 32.0
set bus_y 37.0
set south [expr {[row_y 0] - 0.8}]
set north [expr {[row_y 10] + 0.8}]
foreach c {1 2 3 7 8 9} {
    track [cap_x $c] $south [expr {$bus_y + 0.8}]
}
jog [cap_x 1] [cap_x 9] $bus_y
tag topl metal5 [cap_x 1] $bus_y

# the two large units in the lsb columns take topl over the dummy rows, so that no
# top net crosses another unit's bottom strip
jog [cap_x 3] [cap_x 4] [row_y 10]
track [cap_x 4] [expr {[row_y 9] - 0.8}] $north
jog [cap_x 6] [cap_x 7] [row_y 0]
track [cap_x 6] $south [expr {[row_y 1] + 0.8}]

track 0 [expr {[row_y 1] - 0.8}] [expr {$y0 + 0.8}]
tag top metal5 0 [expr {[row_y 3] + 2.0}] 1

# lnode: the two columns meet the bridge's bottom plate in the centre row, column 6
# through the bridge's contact strip, column 4 through a metal3 tab on its west edge
set lrst_y -31.0
set lnode_y [expr {$lrst_y - 2.2}]
track [cap_x 4] [expr {$lnode_y - 0.8}] [expr {[row_y 8] + 0.8}]
track [cap_x 6] [expr {[row_y 2] - 0.8}] [expr {[row_y 9] + 0.8}]
set strip_via [expr {[col_x 5] + 2.42}]
dot via4 $strip_via 0 1.18
rect m5 [expr {$strip_via - 0.71}] -0.8 [expr {[cap_x 6] + 0.8}] 0.8
rect m3 -3.45 -0.35 [expr {[col_x 5] - 2.33}] 0.35
stack -3.1 0 m3 m4
stack -3.4 0 m4 m5
rect m5 [expr {[cap_x 4] + 0.8}] -0.8 -3.4 0.8
tag lnode metal5 [cap_x 6] [expr {[row_y 7] + 2.0}]

# vss shields over every pair of facing strips and the centre column's strips, which
# gives every unit the same surroundings, and one between the lnode and top tracks.
# Each is tied to a dummy row and left open where a topl jog or an lnode tap passes.
proc shield {x y1 y2} {
    track $x $y1 $y2
    foreach r {0 10} {
        if {[row_y $r] > $y1 && [row_y $r] < $y2} { strap $x [row_y $r] m4 m5 y }
    }
}
foreach c {1 8} { shield [expr {[col_x $c] + 3.0}] $south $north }
shield [expr {[col_x 3] + 3.0}] $south [expr {[row_y 10] - 2.4}]
shield [expr {[col_x 6] + 3.0}] [expr {[row_y 0] + 2.4}] $north
foreach x [list [expr {[cap_x 4] / 2}] [expr {[col_x 5] + 3.0}]] {
    shield $x $south -2.4
    shield $x 2.4 $north
}

# bottom plates: via2 beside each unit's contact onto a metal2 line a group in
# every row, metal1 buses a group on the west edge
set slots {-1.25 -0.75 -0.25 0.25 0.75 1.25}
set bus_west -37.5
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
            set east [expr {max($east, $vx + 0.25)}]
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
set ring_x 35.0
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
strap $ring_x 0 li m4 y
rect m1 [expr {$ring_x - 0.2}] 0 [expr {$ring_x + 0.2}] 2.0
tag vss metal1 $ring_x 1.5 19

# transistor geometry of the generator (botc 0), from the centre of the diffusion: the
# origin is 0.155 um (pfet 0.18 um) above it, the gate contact w/2 + 0.275 um (pfet
# w/2 + 0.32 um) above it, and the guard ring's opposite row w/2 + 0.475 um below it.
# A device flipped north to south mirrors all three.
proc origin_dy {kind} { return [expr {$kind eq "pfet" ? 0.18 : 0.155}] }
proc gate_dy {kind w} { return [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}] }
proc ring_dy {w} { return [expr {-$w / 2.0 - 0.475}] }

# switches above the array, diffusions centred on yd: x, gate side (-1 flipped, gate
# south), gate net, west and east diffusion nets. The order keeps every control rail
# west of the top and topl tracks.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt
set yd [expr {$y0 - 0.155}]
set devices {
    xminvp  pfet 0.84 -11.9 1 shift_clamped vdd dummy_gate
    xminvn  nfet 0.42  -9.5 1 shift_clamped vss dummy_gate
    xmclamp nfet 0.42  -7.2 -1 vdd g_shift shift_clamped
    xmrst   nfet 1.0   -4.9 1 g_rst vcm top
    xmdummy nfet 0.42  -2.6 -1 dummy_gate top top
    xmshift nfet 0.84   1.5 1 g_shift top topl
}
array set rails {
    1,g_shift 1.7 1,shift_clamped 2.3 1,g_rst 2.9
    -1,vcm -1.9 -1,dummy_gate -2.5 -1,vdd -3.1
}
foreach {name kind w x d gate west east} $devices {
    set cell [generate [set $kind] w $w l 0.15 botc 0]
    place $cell $name $x [expr {$yd + $d * [origin_dy $kind]}] [expr {$d < 0 ? "v" : ""}]
    set ring [expr {$yd + $d * [ring_dy $w]}]

    set gy [expr {$yd + $d * ([gate_dy $kind $w] - 0.1)}]
    set ry [expr {$y0 + $rails($d,$gate)}]
    rect m1 [expr {$x - 0.145}] $gy [expr {$x + 0.145}] [expr {$ry + 0.16 * $d}]
    if {$gate in {vss vdd}} { strap $x $ry m1 m2 } else { stack $x $ry m1 m2 }
    lappend taps($d,$gate) $x

    foreach net [list $west $east] dx {-0.22 0.22} {
        set sx [expr {$x + $dx}]
        if {$net in {top topl}} continue
        # supply cuts sit on the far side of the strip from the device's other strip
        set away [expr {$sx + 0.2 * ($dx < 0 ? -1 : 1)}]
        if {$net in {vss vdd}} {
            rect m1 [expr {$sx - 0.115}] $yd [expr {$sx + 0.115}] [expr {$ring - 0.155 * $d}]
            strap $away $ring li m1
        }
        if {$net eq "vss"} continue
        set ry [expr {$y0 + $rails([expr {-$d}],$net)}]
        rect m1 [expr {$sx - 0.115}] $yd [expr {$sx + 0.115}] [expr {$ry - 0.16 * $d}]
        if {$net eq "vdd"} { strap $away $ry m1 m2 } else { stack $sx $ry m1 m2 }
        lappend taps([expr {-$d}],$net) $sx
    }
}
foreach key [array names taps] {
    lassign [split $key ,] d net
    set ry [expr {$y0 + $rails($key)}]
    rect m2 [expr {[tcl::mathfunc::min {*}$taps($key)] - 0.6}] [expr {$ry - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$taps($key)] + 0.3}] [expr {$ry + 0.15}]
}
tag vcm metal2 [expr {[tcl::mathfunc::min {*}$taps(-1,vcm)] - 0.45}] [expr {$y0 + $rails(-1,vcm)}] 2
tag g_rst metal2 [expr {[tcl::mathfunc::min {*}$taps(1,g_rst)] - 0.45}] [expr {$y0 + $rails(1,g_rst)}] 15
tag g_shift metal2 [expr {[tcl::mathfunc::min {*}$taps(1,g_shift)] - 0.45}] [expr {$y0 + $rails(1,g_shift)}] 16
tag vdd metal2 [expr {[tcl::mathfunc::min {*}$taps(-1,vdd)] - 0.45}] [expr {$y0 + $rails(-1,vdd)}] 18

# top joins the reset, the dummy and the shift switch, then climbs to its track
rect m1 -4.795 [expr {$yd - 0.15}] 1.395 [expr {$yd + 0.15}]
stack 0 $yd m1 m5

# topl from the shift switch up to the bus
set topl_x 3.6
rect m1 1.605 [expr {$yd - 0.15}] $topl_x [expr {$yd + 0.15}]
stack $topl_x $yd m1 m5
track $topl_x $yd $bus_y

# the inverter's guard ring reaches the array's substrate ring
rect li -10.375 $ring_y -10.205 $yd

# lsb-node reset below column 4, its drain on the lnode track
set x [expr {[cap_x 4] + 0.22}]
set yd [expr {$lrst_y - 0.155}]
place [generate $nfet w 0.42 l 0.15 botc 0] xmlrst $x $lrst_y
set gy [expr {$yd + [gate_dy nfet 0.42]}]
rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$x + 2.6}] [expr {$gy + 0.115}]
tag lrst metal1 [expr {$x + 2.4}] $gy 17
set ring [expr {$yd + [ring_dy 0.42]}]
rect m1 [expr {$x + 0.105}] $yd [expr {$x + 0.335}] [expr {$ring - 0.155}]
strap [expr {$x + 0.42}] $ring li m1
rect m1 [expr {$x - 0.335}] $yd [expr {$x - 0.105}] $lnode_y
stack [cap_x 4] $lnode_y m1 m5
rect li [expr {$x + 0.705}] $lrst_y [expr {$x + 0.875}] -$ring_y

select top cell
puts "size_um [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] x [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}]"
writeall force
gds write altshift_cdac.gds
quit -noprompt
