source [file join [file dirname [info script]] common.tcl]

lay::start auccfd_postamp
# nets that load the two stages take the tracks nearest their pins
set lay::critical {mid_p mid_n zp zn}
set lay::gap 1
# The first stage's outputs take the tracks next to the pairs and the second stage's the ones
# above them. Every stub of one pair then crosses both tracks of the other, so the coupling
# from mid_p to zn, which the second pair's gain multiplies, matches the coupling from mid_p
# to zp, which cancels it.
set lay::order {mid_p mid_n zn zp}

# TAILS AND BIAS SINKS
set y [lay::channel below_tails 0 5]
set y [expr {$y + 0.6}]
# Fingers as wide as the schematic's, since the mirror ratios to the reference diode hold only
# at equal finger widths.
set entries {}
for {set index 1} {$index <= 18} {incr index} { lappend entries xtail1_$index 2 1 tail1 nb_amp vss }
for {set index 1} {$index <= 24} {incr index} { lappend entries xtail2_$index 1.865 1 tail2 nb_amp vss }
for {set index 1} {$index <= 11} {incr index} { lappend entries xtailtrim_$index 2.4 1 tail_trim nb_amp vss }
lappend entries xpsink 2 1 pbias nb_amp vss xcsink 2 1 cbias nb_amp vss
# the settling window's NMOS, every pin in the channel above, where its PMOS meet them
set window {
    xarmin 0.5 0.5 armb arm starve
    xstarve 4 1 starve nb_late vss
    xclose 1 0.13 vdd arm settle_b
    xlatediode 0.3 1 nb_late nb_late vss
    xdrain 0.3 12 late nb_late vss
    xnandn1 0.5 0.5 settle_b late nandm
    xnandn2 0.5 0.5 nandm armb vss
}
set moves {}
foreach {inst w l drain gate source} $window {
    lappend entries $inst $w $l $drain $gate $source
    dict set moves $inst.D above_sinks
    dict set moves $inst.S above_sinks
}
set top [lay::row nmos $y 2 $entries below_tails above_sinks $moves]
set ry [lay::rail $last 1.0 $rowend]
lay::point 1.3 $ry metal1 vss below_tails

# PMOS SOURCES
# Right under the pairs, so casc_p and casc_n stay in the channel between them.
set y [lay::channel above_sinks [expr {$top + 0.5}] 12]
set y [expr {$y + 0.6}]
set entries {
    xretp_1 4.76 2 casc_p pbias vdd
    xretn_1 4.76 2 casc_n pbias vdd
    xretn_2 4.76 2 casc_n pbias vdd
    xretp_2 4.76 2 casc_p pbias vdd
    xpdiode 2 2 pbias pbias vdd
    xrepsrc_1 2 2 vcm pbias vdd
    xrepsrc_2 2 2 vcm pbias vdd
    xarmip 1 0.5 armb arm vdd
    xcharge 1 0.5 late armb vdd
    xnandp1 1 0.5 settle_b late vdd
    xnandp2 1 0.5 settle_b armb vdd
    xlatesrc 0.3 16 nb_late pbias vdd
}
set moves {xpdiode.D above_sinks xarmip.D above_sinks xcharge.D above_sinks xnandp1.D above_sinks
    xnandp2.D above_sinks xlatesrc.D above_sinks}
foreach {inst w l drain gate source} $entries {
    dict set moves $inst.S above_sinks
    dict set moves $inst.G above_sinks
}
set sources 22
set top [lay::row pmos $y $sources $entries above_tails above_tails $moves]
set ry [lay::rail $last [expr {$sources - 1.0}] $rowend]
lay::point [expr {$rowend - 0.4}] $ry metal1 vdd above_sinks

# PAIRS AND CASCODES
# Every pair is common-centroid (ABBA) with half-width fingers, and the row ends in shorted
# dummies so that no pair finger sits at an edge. The second stage and the cascodes come
# first and send their drains up, so mid_p, mid_n, zp and zn stay in the channel under
# their loads. Only the gates of the second pair go up with them; the cascode and input
# gates go down, so no stub runs beside a drain stub of mid_p or mid_n.
set y [lay::channel above_tails [expr {$top + 0.5}] 11]
set y [expr {$y + 0.6}]
set entries {xdummy_l 4 0.2 vss vss vss}
set moves {}
foreach a {p n n p} b {1 1 2 2} {
    set drain [expr {$a eq "p" ? "zn" : "zp"}]
    set gate [expr {$a eq "p" ? "mid_p" : "mid_n"}]
    lappend entries xin2${a}_$b 5 0.25 $drain $gate tail2
    dict set moves xin2${a}_$b.D above_pairs
}
foreach a {p n n p} b {1 1 2 2} {
    set drain [expr {$a eq "p" ? "mid_n" : "mid_p"}]
    set source [expr {$a eq "p" ? "casc_n" : "casc_p"}]
    lappend entries xcas1${a}_$b 3 0.13 $drain cbias $source
    dict set moves xcas1${a}_$b.D above_pairs
    dict set moves xcas1${a}_$b.G above_tails
}
foreach a {p n n p} b {1 1 2 2} {
    set drain [expr {$a eq "p" ? "casc_n" : "casc_p"}]
    set gate [expr {$a eq "p" ? "dp" : "dn"}]
    lappend entries xin1${a}_$b 6 0.2 $drain $gate tail1
    dict set moves xin1${a}_$b.G above_tails
}
foreach a {p n n p} b {1 1 2 2} {
    set drain [expr {$a eq "p" ? "casc_p" : "casc_n"}]
    set gate [expr {$a eq "p" ? "filt_p" : "filt_n"}]
    lappend entries xtrim${a}_$b 6.6 0.13 $drain $gate tail_trim
    dict set moves xtrim${a}_$b.G above_tails
}
lappend entries xrep 2.7 0.2 vcm vcm rep_src xdummy_r 4 0.2 vss vss vss
foreach inst {xdummy_l xrep xdummy_r} { dict set moves $inst.G above_tails }
set top [lay::row nmos $y 2 $entries above_tails above_pairs $moves]
set ry [lay::rail $last 1.0 $rowend]
lay::point 1.3 $ry metal1 vss above_tails

# RESISTORS AND SMALL CAPACITORS
# The first filter segments, the second-stage loads, the neutralising pair and the
# first-stage loads over the devices they load, then the bias resistors in four pieces and
# the vcm capacitor. Loads are two series halves, interdigitated p, n, p, n. The joints
# face up and both ends down. Every extra pair of heads adds 140 ohm, so each piece is a
# little short of its share of the schematic's length (the extraction must stay within 1%
# of it).
set y [lay::channel above_pairs [expr {$top + 0.5}] 14]
set y [expr {$y + 0.6}]
set top $y

# The first filter segments stand here, beside the outputs, so zp and zn need no spine up
# to the filter rows. Their rings are the filter's wells.
set x 3
foreach inst {xfiltp1 xfiltn1} out {zp zn} side {p n} {
    set bb [lay::mos $inst pmos 0.15 1 $x $y]
    lay::pin $inst D $out above_pairs
    lay::pin $inst G rep_src above_res
    lay::pin $inst S filt_${side}1 above_res
    set ry [lay::rail $inst [expr {$x - 0.5}] [expr {[lindex $bb 2] + 0.8}]]
    lay::point [expr {[lindex $bb 2] + 0.4}] $ry metal1 filt_$side above_res
    set x [expr {[lindex $bb 2] + 2.0}]
    set top [expr {max($top, [lindex $bb 3])}]
}
# The settling switches stand beside them, each in a well tied to its own end of the filter.
# Their gates are wired from below, so settle_b runs in no channel with filt_p or filt_n: a
# track beside one of them coupled 1.8 fF more into filt_n than into filt_p, and its 1.2 V
# edge at the end of the window left 0.4 mV on the filter.
foreach inst {xsetp xsetn} out {zp zn} side {p n} {
    set bb [lay::mos $inst pmos 0.2 2 $x $y]
    lay::pin $inst D $out above_pairs
    lay::pin $inst G settle_b above_pairs
    lay::pin $inst S filt_$side above_res
    set ry [lay::rail $inst [expr {$x - 0.5}] [expr {[lindex $bb 2] + 0.8}]]
    lay::point [expr {[lindex $bb 2] + 0.4}] $ry metal1 filt_$side above_res
    set x [expr {[lindex $bb 2] + 2.0}]
    set top [expr {max($top, [lindex $bb 3])}]
}

# Places load pieces left to right from x at y; each entry is inst l upper lower.
proc load_pieces {entries} {
    upvar x x y y top top
    foreach {inst l upper lower} $entries {
        set bb [lay::res $inst 0.5 $l $x $y]
        lay::pin $inst R1 $upper above_res
        lay::pin $inst R2 $lower above_pairs
        set x [expr {$x + 3.5}]
        set top [expr {max($top, [lindex $bb 3])}]
    }
}

# output pieces first in each load, nearest the pins they share a track with
load_pieces {
    xload2p_b 13.715 load2p zn
    xload2n_b 13.715 load2n zp
    xload2p_a 13.715 load2p vdd
    xload2n_a 13.715 load2n vdd
}
set x [expr {$x - 2.5}]
foreach {inst size tnet bnet} {xneutp 2.2 mid_p zp xneutn 2.2 mid_n zn} {
    set x [expr {$x + $size / 2.0 + 0.6}]
    set bb [lay::cap $inst $size $x $y down]
    lay::pin $inst C2 $bnet above_pairs
    lay::pin $inst C1 $tnet above_pairs
    set x [expr {$x + $size / 2.0 + 3.0}]
    set top [expr {max($top, [lindex $bb 3])}]
}
load_pieces {
    xload1p_b 15.385 load1p mid_p
    xload1n_b 15.385 load1n mid_n
    xload1p_a 15.385 load1p vdd
    xload1n_a 15.385 load1n vdd
}
set x [expr {$x + 1.0}]
set resistors {
    xcres_a 19.275 cres1 vdd
    xcres_b 19.275 cres1 cres2
    xcres_c 19.275 cres3 cres2
    xcres_d 19.275 cres3 cbias
    xreph_a 21.7 reph1 rep_src
    xreph_b 21.7 reph1 reph2
    xreph_c 21.7 reph3 reph2
    xreph_d 21.7 reph3 vss
}
foreach {inst l upper lower} $resistors {
    set bb [lay::res $inst 0.5 $l $x $y]
    lay::pin $inst R1 $upper above_res
    lay::pin $inst R2 $lower above_pairs
    set x [expr {$x + 2.5}]
    set top [expr {max($top, [lindex $bb 3])}]
}
set x [expr {$x + 5.0}]
set bb [lay::cap xcvcm 8 $x $y down]
lay::pin xcvcm C2 vss above_pairs
lay::pin xcvcm C1 vcm above_pairs
set top [expr {max($top, [lindex $bb 3])}]
# the settling window's timing capacitor
set x [expr {$x + 8 / 2.0 + 0.6 + 8 / 2.0 + 3.0}]
set bb [lay::cap xclate 8 $x $y down]
lay::pin xclate C2 vss above_pairs
lay::pin xclate C1 late above_pairs
set top [expr {max($top, [lindex $bb 3])}]

# OFFSET LOOP FILTER
# Each side in its own row, its wells tied to its own end of the filter. The first segment
# of each stands in the resistor row.
set below above_res
foreach side {p n} out {zp zn} {
    set y [lay::channel $below [expr {$top + 0.5}] 10]
    set y [expr {$y + 0.6}]
    set entries {}
    set from filt_${side}1
    set index 1
    foreach l {2 4 8 16 32 37} {
        incr index
        set to [expr {$index == 7 ? "filt_$side" : "filt_${side}$index"}]
        lappend entries xfilt${side}$index 0.15 $l $from rep_src $to
        set from $to
    }
    set top [lay::row pmos $y 2 $entries $below filter_$side]
    set ry [lay::rail $last 1.0 $rowend]
    lay::point [expr {$rowend - 0.4}] $ry metal1 filt_$side $below
    set below filter_$side
}

# FILTER CAPACITOR
# Four units in a row, wired from below next to the filter rows.
set y [lay::channel $below [expr {$top + 0.5}] 8]
set y [expr {$y + 0.5}]
set x 3
foreach inst {xcfilt1 xcfilt2 xcfilt3 xcfilt4} {
    set x [expr {$x + 16.3 / 2.0 + 0.6}]
    lay::cap $inst 16.3 $x $y down
    lay::pin $inst C2 filt_n $below
    lay::pin $inst C1 filt_p $below
    set x [expr {$x + 16.3 / 2.0 + 3.0}]
}

lay::finish {dp dn zp zn vcm vdd vss nb_amp arm}
lay::write $::env(LAYOUT_DIR)
quit -noprompt
