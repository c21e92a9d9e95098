source [file join [file dirname [info script]] common.tcl]

lay::start auccfd_zcd
# nets of the signal path take the tracks nearest their pins
set lay::critical {dd o1 cmp on op an ap trigb hitb hit trig}
set lay::gap 1
# drains and sources without the generator's Metal2 strips
set lay::bare {xthr1 xsig1 xsig2 xthr2 xamp1 xamp2 xcmp1 xcmp2 xld xlo xcs xsk_1 xsk_2 xbfp xtgp xhp1 xhp2 xhop xhon xhn1 xsp1 xsp2 xsip xsn1}

# TAILS
set y [lay::channel below_tails 0 6]
set y [expr {$y + 0.6}]
set top [lay::row nmos $y 2 {
    xtref 2 1 yref nb_zcd vss
    xtsig_1 4.8 1 tsig nb_zcd vss
    xtsig_2 4.8 1 tsig nb_zcd vss
    xtthr_1 4.8 1 tthr nb_zcd vss
    xtthr_2 4.8 1 tthr nb_zcd vss
    xtamp_1 4.8 1 tamp nb_zcd vss
    xtamp_2 4.8 1 tamp nb_zcd vss
    xtcmp 9.6 1 tcmp nb_zcd vss
} below_tails above_tails]
set ry [lay::rail $last 1.0 $rowend]
lay::point 1.3 $ry metal1 vss below_tails

# INPUT PAIRS AND LOADS
# One row holds the signal path: the first loads, the signal pair nested in the threshold
# pair between shorted dummies, the second stage, its loads and the converter. The nesting
# keeps both pairs common-centroid on whole devices, with on and op each at two drains.
# Split into quads of half-width fingers, the pairs put twice the drains and a longer track
# on on and op. The stages pass on, op, an, ap, dd, o1 and cmp through the channel below,
# so none of them leaves it. Each load is series pieces, interdigitated p, n, with the
# joints alternating up and down and both ends down. Every extra pair of heads adds 140 ohm,
# so the pieces are a little short of their share of the schematic's 36 and 24 um (the
# extraction must stay within 1% of it).
proc loads {p n l count x y} {
    set start $x
    for {set index 1} {$index <= $count} {incr index} {
        foreach side [list $p $n] {
            set end [dict get {lp on ln op ap ap an an} $side]
            set from [expr {$index == 1 ? "vdd" : "r${side}[expr {$index - 1}]"}]
            set to [expr {$index == $count ? $end : "r${side}$index"}]
            set inst xr${side}_$index
            if {$index % 2} { set upper $to; set lower $from } else { set upper $from; set lower $to }
            set bb [lay::res $inst 0.5 $l $x $y 1]
            lay::pin $inst R1 $upper above_pairs
            lay::pin $inst R2 $lower above_tails
            set x [expr {[lindex $bb 2] + 1.0}]
            set ::restop [lindex $bb 3]
            set last $inst
        }
    }
    set ry [lay::rail $last $start $x]
    lay::point [expr {$x - 0.4}] $ry metal1 vdd above_tails
    return $x
}

set y [lay::channel above_tails [expr {$top + 0.5}] 13]
set y [expr {$y + 0.6}]
set x [loads lp ln 17.9 2 2 $y]
set top $restop

set x [expr {$x + 1.0}]
set start $x
set top [expr {max($top, [lay::row nmos $y $x {
    xdummy_l 1.5 0.25 vss vss vss
    xthr1 3 0.25 on gb tthr
    xsig1 3 0.25 on zp tsig
    xsig2 3 0.25 op zn tsig
    xthr2 3 0.25 op xref tthr
    xdummy_r 1.5 0.25 vss vss vss
    xamp1 1 0.18 an op tamp
    xamp2 1 0.18 ap on tamp
} above_tails above_pairs {xamp1.G above_tails xamp2.G above_tails}])}]
set ry [lay::rail $last $start $rowend]
lay::point [expr {$rowend - 0.4}] $ry metal1 vss above_tails

set x [loads ap an 11.9 2 [expr {$rowend + 1.0}] $y]

# converter pair first, by its loads, then the diode, the mirror and the output device, so an
# and ap stay short and dd and o1 each span two or three devices
set x [expr {$x + 2.0}]
set start $x
set top [expr {max($top, [lay::row nmos $y $x {
    xcmp2 1 0.13 dd an tcmp
    xcmp1 1 0.13 o1 ap tcmp
} above_tails above_tails])}]
set ry [lay::rail $last $start $rowend]
lay::point [expr {$rowend - 0.4}] $ry metal1 vss above_tails

# A group of MOS in the signal row after the last, on its own rail, with every pin in the
# channel below.
proc group {type supply entries} {
    set start [expr {$::rowend + 1.5}]
    set ::top [expr {max($::top, [lay::row $type $::y $start $entries above_tails above_tails])}]
    set ry [lay::rail $::last $start $::rowend]
    lay::point [expr {$::rowend - 0.4}] $ry metal1 $supply above_tails
}

group pmos vdd {
    xld 1 0.13 dd dd vdd
    xlo 1 0.13 o1 dd vdd
    xcs 4 0.13 cmp o1 vdd
}

# BUFFERS AND LOGIC
# The hit gate stands in the signal row after the output device, with the sink and both
# buffer devices on cmp next to it. In rows over the signal row, trigb had a 30 um spine and
# the hit path 10 to 12 fF on each node. Each sink finger is drawn like xtcmp, so the pair
# copies twice the tail current at the same geometry; with two fingers on the tail and one on
# a sink of the tail's width the extraction lost its hit at ss_cold.
group nmos vss {
    xsk_1 9.6 1 cmp nb_zcd vss
    xsk_2 9.6 1 cmp nb_zcd vss
    xbfn 1.5 0.13 trigb cmp vss
    xtgn 0.5 0.13 trig trigb vss
}
group pmos vdd {
    xbfp 4 0.13 trigb cmp vdd
    xtgp 1 0.13 trig trigb vdd
    xmuxx 0.5 0.13 gb trigb xret
    xmuxy 0.5 0.13 gb trig yref
    xhp3 2 0.13 hy trigb vdd
    xhp4 2 0.13 hy seen vdd
    xhp2 2 0.13 hitb hit hy
    xhp1 1 0.13 hitb arm vdd
    xhop 4 0.13 hit hitb vdd
}
group nmos vss {
    xhn2 3 0.13 hx trigb hz
    xhn3 3 0.13 hz seen vss
    xhn1 3 0.13 hitb arm hx
    xhn4 1 0.13 hx hit vss
    xhon 1 0.13 hit hitb vss
}

# SEEN LATCH
# The seen gate stands over the buffers with its pins in the channel above, so trig reaches
# it on a short spine instead of a track along the whole logic.
set upper [expr {$y + 6.0}]
set x [expr {[lindex $lay::bbox(xtgn) 0] - 2.0}]
set start $x
set top [expr {max($top, [lay::row pmos $upper $x {
    xsip 1 0.13 seen seenb vdd
    xsp1 1 0.13 seenb arm vdd
    xsp2 2 0.13 seenb trig sy
    xsp3 2 0.13 sy seen vdd
} above_pairs above_pairs])}]
set ry [lay::rail $last $start $rowend]
lay::point [expr {$rowend - 0.4}] $ry metal1 vdd above_pairs
set x [expr {$rowend + 0.5}]
set start $x
set top [expr {max($top, [lay::row nmos $upper $x {
    xsn3 1 0.13 sx seen vss
    xsn2 1 0.13 sx trig vss
    xsn1 1 0.13 seenb arm sx
    xsin 0.5 0.13 seen seenb vss
} above_pairs above_pairs])}]
set ry [lay::rail $last $start $rowend]
lay::point [expr {$rowend - 0.4}] $ry metal1 vss above_pairs

# THRESHOLD DIVIDER
# The 120k top resistor in ten pieces, ends down, then the bias filter resistor. The pieces
# are a little short for the extra heads, as above.
set y [lay::channel above_pairs [expr {$top + 0.5}] 15]
set y [expr {$y + 0.6}]
set x 2
set top $y
set divider {}
set from vdd
for {set index 1} {$index <= 10} {incr index} {
    set to [expr {$index == 10 ? "xref" : "rtop$index"}]
    if {$index % 2} { lappend divider xrtop_$index 22.84 $to $from } else { lappend divider xrtop_$index 22.84 $from $to }
    set from $to
}
lappend divider xrret 4.88 xref xret xrthr 19.52 xret yref
# the bias filter resistor in eight pieces, both ends down
set from nb_disc
for {set index 1} {$index <= 8} {incr index} {
    set to [expr {$index == 8 ? "nb_zcd" : "rbias$index"}]
    if {$index % 2} { lappend divider xrbias_$index 23.8 $to $from } else { lappend divider xrbias_$index 23.8 $from $to }
    set from $to
}
foreach {inst l upper lower} $divider {
    set bb [lay::res $inst 0.5 $l $x $y 1]
    lay::pin $inst R1 $upper above_div
    lay::pin $inst R2 $lower above_pairs
    set x [expr {[lindex $bb 2] + 1.0}]
    set top [expr {max($top, [lindex $bb 3])}]
    set last $inst
}
set ry [lay::rail $last 1.0 $x]
lay::point [expr {$x - 0.4}] $ry metal1 vdd above_pairs

# bias filter capacitor, past the divider's rail
set x [expr {$x + 3.0 + 20 / 2.0 + 0.6}]
set bb [lay::cap xcbias 20 $x $y down]
lay::pin xcbias C2 vss above_pairs
lay::pin xcbias C1 nb_zcd above_pairs
set top [expr {max($top, [lindex $bb 3])}]
lay::channel above_div [expr {$top + 0.5}] 3

lay::finish {zp zn arm hit vdd vss nb_disc}
lay::write $::env(LAYOUT_DIR)
quit -noprompt
