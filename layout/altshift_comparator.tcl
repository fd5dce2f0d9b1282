set track_pitch 0.6
set edge_x 23.0
set vdd_strap_x 21.6
set vdd_riser_x 21.8

# trim bank bit to driver net, one list a side
set trim_bank {{0 sel0} {1 sel1} {2 sel2} {3 sel3} {4 sel4}}
set balance_bank {{0 ref0} {1 ref1} {2 ref2} {3 ref3} {4 ref4}}

# integration load, one device a side
set load {w 1.3 l 2 nf 2}

source [file join [file dirname [info script]] draw.tcl]

# magic writes every cell into the working folder, so this cell keeps its own
file mkdir build/layout/altshift_comparator
cd build/layout/altshift_comparator
file delete {*}[glob -nocomplain *.mag] ../altshift_comparator.gds
load altshift_comparator
snap internal

# floorplan, south to north: tap strips, track channels and device rows. a normal
# row has its gate contacts on the north side, a flipped row on the south side.
# tracks are listed south to north, and nets that share a track must not overlap.
# int_p_x and int_n_x are the pieces of int_p and int_n on the far side of the axis in q2s.
# in cp, eval has a free track on each side, which keeps it off pre_b and the inputs.
set floor {
    tap  tw n
    chan p0g {{eval}}
    row  P0 pfet flipped 1.0 q1s p0g - -
    chan q1s {{vdd} {sel4 int_p tail int_n ref4} {vss}}
    row  Q1 nfet normal 2.0 q1s g - -
    chan g {{int_p int_n} {inp} {inn}}
    row  Q2 nfet flipped 2.0 q2s g t1 -
    chan q2s {{sel0 sel1 sel2 sel3 tail ref3 ref2 ref1 ref0} {int_p int_n} {int_n_x int_p_x} {}}
    tap  t1 p
    chan cs {{int_p int_n} {set reg_p tail reg_n rst} {sel0 sel1 sel2 sel4 sel3 eval ref3 ref4 ref2 ref1 ref0}}
    row  C nfet normal 2.2 cs cp t1 -
    chan cp {{inp inn} {} {eval} {} {pre_b} {shield} {} {reg_p} {reg_n} {} {shield} {t0 t1 t2 t4 t3 vss} {vdd}}
    row  P1 pfet flipped 2.0 p1s cp t3 -
    chan p1s {{sel0 sel1 sel2 sel4 sel3 set reg_p eval reg_n rst ref3 ref4 ref2 ref1 ref0}}
    tap  t3 n
    chan p2s {{sr_r pre_b sr_s q_b dout} {qb clk_b q}}
    row  P2 pfet normal 1.68 p2s pl t3 -
    chan pl {{set clk_b clk en rst} {qb q_b} {q}}
    row  L nfet flipped 0.84 ls pl t4 -
    chan ls {{qb pre_b clk_b q q_b dout} {gate_s}}
    tap  t4 p
}

# generator offsets: the diffusion centre sits 0.155 um (pfet 0.18 um) from the
# origin away from the gate contact, and the contact w/2 + 0.275 um (pfet 0.32 um)
# from the diffusion centre
proc origin_dy {kind} { return [expr {$kind eq "pfet" ? 0.18 : 0.155}] }
proc gate_dy {kind w} { return [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}] }

set y 0.0
foreach line [split [string trim $floor] \n] {
    lassign $line item name a b c d e f g
    switch $item {
        tap {
            set tap_y($name) [expr {$y + 0.3}]
            set tap_kind($name) $a
            set y [expr {$y + 0.6}]
        }
        chan {
            set tracks($name) $a
            set k 0
            foreach track $a {
                set track_y($name,$k) [expr {$y + 0.3 + $k * $track_pitch}]
                foreach net $track { set track_of($name,$net) $k }
                if {"shield" in $track} { lappend shields $track_y($name,$k) }
                incr k
            }
            set y [expr {$y + $k * $track_pitch}]
        }
        row {
            set pad [expr {[gate_dy $a $c] + 0.215}]
            set below [expr {$c / 2.0 + ($b eq "normal" ? 0.3 : $pad)}]
            set above [expr {$c / 2.0 + ($b eq "normal" ? $pad : 0.3)}]
            set row_y($name) [expr {$y + $below}]
            set row_kind($name) $a
            set row_flip($name) [expr {$b eq "flipped"}]
            set row_sd($name) $d
            set row_gate($name) $e
            set row_sdtap($name) $f
            set row_gatetap($name) $g
            set y [expr {$y + $below + $above}]
        }
    }
}

# every contact lands on its net's track in the channel, or on the tap strip of its supply
proc land {channel net x from} {
    global track_of track_y contacts
    if {![info exists track_of($channel,$net)]} { error "no track for $net in $channel" }
    set k $track_of($channel,$net)
    rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $track_y($channel,$k)
    lappend contacts($channel,$net) $x
}
proc land_tap {tap net x from} {
    global tap_y tap_kind
    if {$tap eq "-"} { return 0 }
    if {!($net eq "vss" && $tap_kind($tap) eq "p") && !($net eq "vdd" && $tap_kind($tap) eq "n")} { return 0 }
    rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $tap_y($tap)
    return 1
}

# one device: strips and gates are net lists west to east
proc device {row name w l nf x strips gates} {
    global row_y row_kind row_flip row_sd row_gate row_sdtap row_gatetap
    set kind $row_kind($row)
    set flip $row_flip($row)
    set cell [generate sky130_fd_pr__${kind}_01v8 w $w l $l nf $nf guard 0 \
        topc [expr {!$flip}] botc $flip]
    set yc $row_y($row)
    set side [expr {$flip ? -1 : 1}]
    place $cell $name $x [expr {$yc + $side * [origin_dy $kind]}]
    set pitch [expr {$l + 0.29}]
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set net [lindex $strips $i]
        if {[land_tap $row_sdtap($row) $net $sx $yc]} continue
        land $row_sd($row) $net $sx $yc
        # a supply strap leans towards a strip of its own net, or off the device's end
        set lean 0
        if {$i > 0 && [lindex $strips [expr {$i - 1}]] eq $net} {
            set lean -1
        } elseif {$i < $nf && [lindex $strips [expr {$i + 1}]] eq $net} {
            set lean 1
        } elseif {$i == 0 || $i == $nf} {
            set lean [expr {$i == 0 ? -1 : 1}]
        }
        set ::lean($row_sd($row),$net,$sx) $lean
    }
    set gy [expr {$yc + $side * [gate_dy $kind $w]}]

    # a dummy has its gate contact joined to both strips in metal1
    if {[info exists ::dummy($name)]} {
        set x1 [expr {$x - $nf / 2.0 * $pitch - 0.115}]
        set x2 [expr {$x + $nf / 2.0 * $pitch + 0.115}]
        rect m1 $x1 [expr {$yc + $side * ($w / 2.0 - 0.3)}] $x2 [expr {$gy + $side * 0.115}]
        return
    }

    # fingers of one gate net share a metal1 bar over their contacts and one
    # stub on the finger nearest the axis, which keeps the wiring of int_p short
    if {$nf > 1 && [llength [lsort -unique $gates]] == 1} {
        set x1 [expr {$x - ($nf - 1) / 2.0 * $pitch}]
        set x2 [expr {$x + ($nf - 1) / 2.0 * $pitch}]
        rect m1 $x1 [expr {$gy - 0.115}] $x2 [expr {$gy + 0.115}]
        set gx [expr {$x < 0 ? $x2 : $x1}]
        if {[info exists ::bar_only($name)]} return
        if {![land_tap $row_gatetap($row) [lindex $gates 0] $gx $gy]} {
            land $row_gate($row) [lindex $gates 0] $gx $gy
        }
        return
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
        if {[info exists ::gate_shift($name)]} {
            set gx [expr {$gx + ($gx < 0 ? -1 : 1) * $::gate_shift($name)}]
        }
        if {[info exists ::bar_only($name)]} continue
        set net [lindex $gates $i]
        if {[land_tap $row_gatetap($row) $net $gx $gy]} continue
        land $row_gate($row) $net $gx $gy
    }
}

# the inn side is the mirror image of the inp side
set mirror {
    int_p int_n int_n int_p inp inn inn inp reg_p reg_n reg_n reg_p
    set rst sr_r sr_s q qb qb q
    sel0 ref0 sel1 ref1 sel2 ref2 sel3 ref3 sel4 ref4
    t0 vss t1 vss t2 vss t3 vss t4 vdd
}
proc pair {row west east w l nf x strips gates} {
    set map [lmap net [lreverse $strips] { expr {[dict exists $::mirror $net] ? [dict get $::mirror $net] : $net} }]
    set gmap [lmap net [lreverse $gates] { expr {[dict exists $::mirror $net] ? [dict get $::mirror $net] : $net} }]
    device $row $west $w $l $nf $x $strips $gates
    device $row $east $w $l $nf [expr {-$x}] $map $gmap
}

# input quad, one finger of each device a row, with shorted dummies at the row ends.
# the gate stubs of the two rows are shifted apart so that they pass each other in g.
set gate_shift(xin_q1) 0.5
set gate_shift(xin_q2) -0.5
device Q1 xin_q1 2 2 2 0 {int_p tail int_n} {inp inn}
device Q2 xin_q2 2 2 2 0 {int_n_x tail int_p_x} {inn inp}
foreach row {Q1 Q2} {
    set west xdummy_[string tolower $row]w
    set east xdummy_[string tolower $row]e
    set dummy($west) 1
    set dummy($east) 1
    pair $row $west $east 2 2 1 -4.125 {vss vss} vss
}
set a_x [expr {-2.29 / 2}]
foreach dev {p n} sign {1 -1} {
    set fingers [list [list [expr {$sign * $a_x}] $row_y(Q1)] [list [expr {-$sign * $a_x}] $row_y(Q2)]]
    set cx 0.0; set cy 0.0
    foreach f $fingers { set cx [expr {$cx + [lindex $f 0] / 2}]; set cy [expr {$cy + [lindex $f 1] / 2}] }
    puts [format "xin_%s fingers %s centroid %.3f %.3f" $dev $fingers $cx $cy]
}

# integration load and trim banks beside the quad. the load keeps its inner strip
# next to the dummy, and bit 4 of the trim bank starts at x = -11.43.
dict with load {
    set load_x [expr {-6.06 - $nf / 2.0 * ($l + 0.29)}]
    if {$w > 2.0 || $load_x - $nf / 2.0 * ($l + 0.29) < -10.64} {
        error "the load no longer fits between the dummy and bit 4 in row Q1"
    }
    pair Q1 xload_p xload_n $w $l $nf $load_x [lrepeat [expr {$nf + 1}] vss] int_p
}
set trim_x {-20.46 -18.77 -16.1 -11.6 -16.39}
for {set bit 0} {$bit < 5} {incr bit} {
    set nf [expr {1 << $bit}]
    set row [expr {$bit == 4 ? "Q1" : "Q2"}]
    set x [lindex $trim_x $bit]
    set sel [lindex $trim_bank $bit 1]
    set ref [lindex $balance_bank $bit 1]
    if {$bit < 3} {
        set bar_only(xtrim_p$bit) 1
        set bar_only(xtrim_n$bit) 1
    }
    device $row xtrim_p$bit 0.42 0.33 $nf $x [lrepeat [expr {$nf + 1}] $sel] int_p
    device $row xtrim_n$bit 0.42 0.33 $nf [expr {-$x}] [lrepeat [expr {$nf + 1}] $ref] int_n
}

# bits 0 to 3 share one gate bar, landed in g by bit 3 only
set bar_y [expr {$row_y(Q2) - [gate_dy nfet 0.42]}]
set bar_x1 [lindex $trim_x 0]
set bar_x2 [expr {[lindex $trim_x 3] + 3.5 * 0.62}]
foreach sign {1 -1} {
    rect m1 [expr {$sign * $bar_x1}] [expr {$bar_y - 0.115}] [expr {$sign * $bar_x2}] [expr {$bar_y + 0.115}]
}

# neutralisation beside the quad
pair Q2 xneu_n xneu_p 2 0.15 1 -6.1 {int_p int_p} inn

# precharge under the pair
device P0 xpre_t 0.42 0.15 1 0 {tail vdd} eval
pair P0 xpre_ip xpre_in 1 0.15 1 -3.5 {int_p vdd} eval

# tail, eval inverter, kick cancellation, regeneration, set and reset inverters
device C xtail 0.42 0.5 1 0 {tail vss} eval
pair C xeval_n xeval_n2 1 0.15 1 -1.405 {vss eval} pre_b
pair C xkick_p xkick_n 2.2 1 2 -3.705 {eval eval eval} inp
pair C xreg_np xreg_nn 1.5 0.15 1 -6.2 {reg_p int_p} reg_n
pair C xbuf_np xbuf_nn 0.42 0.15 1 -7.5 {set vss} reg_p
pair P1 xeval_p xeval_p2 2 0.15 1 -1.405 {vdd eval} pre_b
pair P1 xpre_rp xpre_rn 1 0.15 1 -3.7 {reg_p vdd} eval
pair P1 xreg_pp xreg_pn 1.5 0.15 1 -6.2 {reg_p vdd} reg_n
pair P1 xbuf_pp xbuf_pn 0.84 0.15 1 -7.5 {set vdd} reg_p

# trim drivers in units of 1.68 um, each group under its bank's riser
set drivers {
    0 0.42 {-20.46}
    1 0.84 {-18.77}
    2 1.68 {-16.1}
    3 1.68 {-9.3 -10.4}
    4 1.68 {-11.6 -12.7 -13.8 -14.9}
}
foreach {bit w xs} $drivers {
    set k 0
    foreach x $xs {
        pair C xsel_n${bit}_$k xref_n${bit}_$k $w 0.15 1 $x [list sel$bit vss] t$bit
        pair P1 xsel_p${bit}_$k xref_p${bit}_$k $w 0.15 1 $x [list sel$bit vdd] t$bit
        incr k
    }
}

# clock gate on the axis, sr latch and output buffer at the north end
device P2 xclk_p 0.84 0.15 1 0 {clk_b vdd} clk
device L xclk_n 0.42 0.15 1 0 {clk_b vss} clk
device P2 xgate_pa 0.84 0.15 1 -1.4 {pre_b vdd} clk_b
device P2 xgate_pb 0.84 0.15 1 1.4 {vdd pre_b} en
device L xgate_na 0.84 0.15 1 -1.4 {pre_b gate_s} clk_b
device L xgate_nb 0.84 0.15 1 1.4 {gate_s vss} en
pair P2 xsr_pc xsr_pa 1.68 0.15 1 -4.4 {vdd sr_r} set
pair P2 xsr_pd xsr_pb 1.68 0.15 1 -3.0 {qb sr_r} q
pair L xsr_nc xsr_na 0.42 0.15 1 -4.4 {vss qb} set
pair L xsr_nd xsr_nb 0.42 0.15 1 -3.0 {qb vss} q
device P2 xout_p1 0.84 0.15 1 12.0 {vdd q_b} q
device P2 xout_p2 1.68 0.15 1 13.4 {vdd dout} q_b
device L xout_n1 0.42 0.15 1 12.0 {vss q_b} q
device L xout_n2 0.84 0.15 1 13.4 {vss dout} q_b

# risers on metal3: net, x, channels joined. tail runs on the axis and eval beside it,
# since tail over the gates of the pair kicked inp harder than inn in the trim bench.
set risers {
    eval -1.0 {cs cp p1s}
    eval 1.0 {cs cp p1s}
    tail 0 {q1s q2s cs}
    int_p -5.665 {q1s g q2s cs}
    int_n 5.665 {q1s g q2s cs}
    inp -3.2 {g cp}
    inn 3.2 {g cp}
    pre_b -2.2 {cp p2s ls}
    pre_b 2.2 {cp p2s}
    reg_p -6.7 {cs cp p1s}
    reg_n 6.7 {cs cp p1s}
    set -8.2 {cs p1s pl}
    rst 8.2 {cs p1s pl}
    sel4 -13.25 {q1s cs p1s}
    ref4 13.25 {q1s cs p1s}
    sel3 -9.85 {q2s cs p1s}
    ref3 9.85 {q2s cs p1s}
    sel2 -16.1 {q2s cs p1s}
    ref2 16.1 {q2s cs p1s}
    sel1 -18.77 {q2s cs p1s}
    ref1 18.77 {q2s cs p1s}
    sel0 -20.46 {q2s cs p1s}
    ref0 20.46 {q2s cs p1s}
    clk_b -0.7 {p2s pl ls}
    qb -3.7 {p2s pl ls}
    q 3.7 {p2s pl ls}
    q_b 12.7 {p2s pl ls}
    dout 15.0 {p2s ls}
}
foreach {net x channels} $risers {
    set ys {}
    foreach channel $channels {
        set yt $track_y($channel,$track_of($channel,$net))
        lappend ys $yt
        stack $x $yt m2 m3
        lappend spans($channel,$net) $x
    }
    rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
    set riser_y($net) [tcl::mathfunc::min {*}$ys]
}

# eval reaches the precharge row on metal4, above the tail riser and the input
# tracks. on metal3 beside the tail it carried 2.45 fF to a node that swings
# the other way.
foreach x {-1.0 1.0} {
    set ys {}
    foreach channel {p0g cs} {
        set yt $track_y($channel,$track_of($channel,eval))
        lappend ys $yt
        stack $x $yt m2 m4
        lappend spans($channel,eval) $x
    }
    rect m4 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys 1]
}

# balance driver gates: vss from the ladder, vdd through a strap from the n-tap
lappend spans(cp,vss) $edge_x
strap $edge_x $track_y(cp,$track_of(cp,vss)) m1 m2
set vdd_y $track_y(cp,$track_of(cp,vdd))
lappend spans(cp,vdd) $vdd_strap_x
strap $vdd_strap_x $vdd_y m1 m2
rect m1 [expr {$vdd_strap_x - 0.15}] $vdd_y [expr {$vdd_strap_x + 0.15}] $tap_y(t3)

# vss of q1s to the ladders, vdd of the precharge row through two straps to its n-tap,
# and that n-tap to t3 through two risers near the edges
set vss_y $track_y(q1s,$track_of(q1s,vss))
foreach x [list -$edge_x $edge_x] {
    lappend spans(q1s,vss) $x
    strap $x $vss_y m1 m2
}
set y $track_y(q1s,$track_of(q1s,vdd))
foreach x {-4.6 4.6} {
    lappend spans(q1s,vdd) $x
    strap $x $y m1 m2
    rect m1 [expr {$x - 0.15}] $tap_y(tw) [expr {$x + 0.15}] $y
}
foreach x [list -$vdd_riser_x $vdd_riser_x] {
    strap $x $tap_y(tw) m1 m3
    strap $x $tap_y(t3) m1 m3
    rect m3 [expr {$x - 0.15}] $tap_y(tw) [expr {$x + 0.15}] $tap_y(t3)
}

# int_p and int_n change tracks near the axis of q2s, so each runs its own side on the
# lower track and the far side on the upper one. int_p crosses in metal1, int_n in metal2.
set y_a $track_y(q2s,$track_of(q2s,int_p))
set y_b $track_y(q2s,$track_of(q2s,int_p_x))
set twist_x {-0.3 0.26 0.86}
lassign $twist_x via_a jog via_b
stack $via_a $y_a m1 m2
stack $via_b $y_b m1 m2
rect m1 [expr {$via_a - 0.115}] $y_a [expr {$via_a + 0.115}] $y_b
rect m1 [expr {$via_a - 0.115}] [expr {$y_b - 0.115}] $via_b [expr {$y_b + 0.115}]
rect m2 [expr {$jog - 0.15}] $y_a [expr {$jog + 0.15}] $y_b

# int_n gets as much metal1 under its own track as int_p has in the crossing. without it
# int_p carried 0.1 fF more to vss and the trip moved by about 0.1 mV.
rect m1 [expr {$via_b - 0.41}] [expr {$y_a - 0.115}] [expr {$via_b + 0.79}] [expr {$y_a + 0.115}]
stack [expr {$via_b + 0.19}] $y_a m1 m2
lappend spans(q2s,int_p) $via_a
lappend spans(q2s,int_p_x) $via_b
lappend spans(q2s,int_n) $jog
lappend spans(q2s,int_n_x) $jog

# tracks: vias on the contacts, metal2 over the whole span. supply straps are longer,
# so contacts less than 1 um apart share one and are joined in metal1.
foreach key [array names contacts] {
    lassign [split $key ,] channel net
    set xs [lsort -real -unique $contacts($key)]
    set yt $track_y($channel,$track_of($channel,$net))
    set supply [expr {$net in {vss vdd}}]
    set reach [expr {$supply ? 1.0 : 0.6}]
    set join [expr {$supply ? 1.0 : 0.7}]
    set last ""
    set via ""
    foreach x $xs {
        if {$last ne "" && $x - $last < $join} {
            rect m1 $last [expr {$yt - 0.16}] $x [expr {$yt + 0.16}]
        }
        dot m1 $x $yt 0.32
        if {$via eq "" || $x - $via >= $reach} {
            if {$supply} {
                set dx 0.0
                if {[info exists lean($key,$x)]} { set dx [expr {0.2 * $lean($key,$x)}] }
                strap [expr {$x + $dx}] $yt m1 m2
            } else {
                dot via1 $x $yt 0.26
                dot m2 $x $yt 0.4
            }
            set via $x
        }
        set last $x
    }
    lappend spans($key) {*}$xs
}
foreach key [array names spans] {
    lassign [split $key ,] channel net
    set k $track_of($channel,$net)
    set x1 [expr {[tcl::mathfunc::min {*}$spans($key)] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$spans($key)] + 0.2}]
    set yt $track_y($channel,$k)
    rect m2 $x1 [expr {$yt - 0.2}] $x2 [expr {$yt + 0.2}]
    foreach other [lindex $tracks($channel) $k] {
        if {$other eq $net || ![info exists spans($channel,$other)]} continue
        set o1 [expr {[tcl::mathfunc::min {*}$spans($channel,$other)] - 0.2}]
        set o2 [expr {[tcl::mathfunc::max {*}$spans($channel,$other)] + 0.2}]
        if {$x1 < $o2 + 0.15 && $o1 < $x2 + 0.15} { error "$net and $other overlap in $channel" }
    }
}

# vss shields around the reg pair in cp. without them eval and pre_b reached reg_p and
# reg_n unequally, and 0.16 fF of difference from eval moved the trip by 1.3 mV.
foreach y $shields {
    rect m2 -$edge_x [expr {$y - 0.2}] $edge_x [expr {$y + 0.2}]
    foreach x [list -$edge_x $edge_x] { strap $x $y m1 m2 }
}

# substrate taps and ladders, one n-tap strip in the well
foreach name [array names tap_y] {
    set yt $tap_y($name)
    if {$tap_kind($name) eq "p"} {
        set x [expr {$edge_x + 0.2}]
        rect psubdiff -$x [expr {$yt - 0.25}] $x [expr {$yt + 0.25}]
        rect psubdiffcont [expr {-$edge_x + 0.5}] [expr {$yt - 0.085}] [expr {$edge_x - 0.5}] [expr {$yt + 0.085}]
    } else {
        set x [expr {$edge_x - 1.0}]
        rect nsubdiff -$x [expr {$yt - 0.25}] $x [expr {$yt + 0.25}]
        rect nsubdiffcont [expr {-$x + 0.2}] [expr {$yt - 0.085}] [expr {$x - 0.2}] [expr {$yt + 0.085}]
    }
    # p-tap contacts stop short of the ladder columns
    set c [expr {$tap_kind($name) eq "p" ? $edge_x - 0.5 : $x - 0.3}]
    rect li -$x [expr {$yt - 0.25}] $x [expr {$yt + 0.25}]
    rect mcon -$c [expr {$yt - 0.085}] $c [expr {$yt + 0.085}]
    rect m1 -$x [expr {$yt - 0.2}] $x [expr {$yt + 0.2}]
}

# ladders on p-tap columns, which also tie the substrate beside the pair rows
foreach x [list -$edge_x $edge_x] {
    rect psubdiff [expr {$x - 0.25}] $vss_y [expr {$x + 0.25}] $tap_y(t4)
    rect psubdiffcont [expr {$x - 0.085}] [expr {$vss_y + 0.2}] [expr {$x + 0.085}] [expr {$tap_y(t4) - 0.2}]
    rect li [expr {$x - 0.25}] $vss_y [expr {$x + 0.25}] $tap_y(t4)
    rect mcon [expr {$x - 0.085}] [expr {$vss_y + 0.3}] [expr {$x + 0.085}] [expr {$tap_y(t4) - 0.3}]
    rect m1 [expr {$x - 0.2}] [expr {$vss_y - 0.2}] [expr {$x + 0.2}] $tap_y(t4)
}
set well_bottom [expr {$row_y(P1) - 1.0 - [gate_dy pfet 2.0] - 0.5}]
set well_top [expr {$row_y(P2) + 0.84 + [gate_dy pfet 1.68] + 0.5}]
rect nwell [expr {-$edge_x + 0.7}] $well_bottom [expr {$edge_x - 0.7}] $well_top
rect nwell [expr {-$edge_x + 0.7}] [expr {$tap_y(tw) - 0.45}] [expr {$edge_x - 0.7}] [expr {$row_y(P0) + 1.0}]

# ports in schematic order, then the nets that benches probe
tag inp metal3 -3.2 [expr {$riser_y(inp) + 0.4}] 1
tag inn metal3 3.2 [expr {$riser_y(inn) + 0.4}] 2
set k $track_of(pl,clk)
tag clk metal2 0.17 $track_y(pl,$k) 3
tag en metal2 1.57 $track_y(pl,$k) 4
set k $track_of(cp,t0)
foreach bit {0 1 2 3 4} x {-20.46 -18.77 -16.1 -9.3 -11.6} {
    tag t$bit metal2 [expr {$x + 0.17}] $track_y(cp,$k) [expr {5 + $bit}]
}
tag dout metal3 15.0 [expr {$riser_y(dout) + 0.4}] 10
tag vdd metal1 0 [expr {$tap_y(t3) + 0.15}] 11
tag vss metal1 $edge_x $tap_y(t1) 12
foreach net {int_p int_n reg_p reg_n eval tail} x {-5.665 5.665 -6.7 6.7 -1.0 0} {
    tag $net metal3 $x [expr {$riser_y($net) + 0.4}]
}

select top cell
puts "size_um [expr {[lindex [box values] 2] / 200.0 - [lindex [box values] 0] / 200.0}] x [expr {[lindex [box values] 3] / 200.0 - [lindex [box values] 1] / 200.0}]"
drc check
drc catchup
puts "magic drc errors [llength [concat {*}[dict values [drc listall why]]]]"
writeall force
gds write ../altshift_comparator.gds
quit -noprompt
