source [file join [file dirname [info script]] common.tcl]

lay::start auccfd_postamp

# Places MOS fingers left to right from x; each entry is inst w l drain gate source.
proc row {type y x entries below above} {
    set top $y
    foreach {inst w l drain gate source} $entries {
        set bb [lay::mos $inst $type $w $l $x $y]
        lay::pin $inst D $drain $below
        lay::pin $inst S $source $below
        lay::pin $inst G $gate $above
        set x [expr {[lindex $bb 2] + 1.0}]
        set top [expr {max($top, [lindex $bb 3])}]
        set ::last $inst
    }
    set ::rowend $x
    return $top
}

# TAILS AND BIAS SINKS
set y [lay::channel below_tails 0 8]
set y [expr {$y + 0.6}]
set entries {}
foreach index {1 2 3 4} { lappend entries xtail1_$index 6 1 tail1 nb_amp vss }
foreach index {1 2 3 4 5 6 7 8} { lappend entries xtail2_$index 5.6 1 tail2 nb_amp vss }
foreach index {1 2 3 4} { lappend entries xtailtrim_$index 4.8 1 tail_trim nb_amp vss }
lappend entries xpsink 2 1 pbias nb_amp vss xcsink 2 1 cbias nb_amp vss
set top [row nmos $y 2 $entries below_tails above_tails]
set ry [lay::rail $last 1.0 $rowend]
lay::point 1.3 $ry metal1 vss below_tails

# PAIRS AND CASCODES
# Every pair is common-centroid (ABBA) with half-width fingers, and the row ends in shorted
# dummies so that no pair finger sits at an edge.
set y [lay::channel above_tails [expr {$top + 0.5}] 16]
set y [expr {$y + 0.6}]
set entries {xdummy_l 4 0.2 vss vss vss}
foreach a {p n n p} b {1 1 2 2} {
    set drain [expr {$a eq "p" ? "casc_n" : "casc_p"}]
    set gate [expr {$a eq "p" ? "dp" : "dn"}]
    lappend entries xin1${a}_$b 4 0.2 $drain $gate tail1
}
foreach a {p n n p} b {1 1 2 2} {
    set drain [expr {$a eq "p" ? "mid_n" : "mid_p"}]
    set source [expr {$a eq "p" ? "casc_n" : "casc_p"}]
    lappend entries xcas1${a}_$b 3 0.13 $drain cbias $source
}
foreach a {p n n p} b {1 1 2 2} {
    set drain [expr {$a eq "p" ? "casc_p" : "casc_n"}]
    set gate [expr {$a eq "p" ? "filt_p" : "filt_n"}]
    lappend entries xtrim${a}_$b 6 0.13 $drain $gate tail_trim
}
foreach a {p n n p} b {1 1 2 2} {
    set drain [expr {$a eq "p" ? "zn" : "zp"}]
    set gate [expr {$a eq "p" ? "mid_p" : "mid_n"}]
    lappend entries xin2${a}_$b 5 0.25 $drain $gate tail2
}
lappend entries xrep 2.7 0.2 vcm vcm rep_src xdummy_r 4 0.2 vss vss vss
set top [row nmos $y 2 $entries above_tails above_pairs]
set ry [lay::rail $last 1.0 $rowend]
lay::point 1.3 $ry metal1 vss above_tails

# RESISTORS
# Loads in two series halves, interdigitated p, n, p, n. Every extra pair of heads adds
# 140 ohm, so the halves are 0.27 um short of half the schematic's length.
set y [lay::channel above_pairs [expr {$top + 0.5}] 17]
set y [expr {$y + 0.6}]
set x 3
set top $y
set resistors {
    xload1p_a 22.66 vdd load1p above_res
    xload1n_a 22.66 vdd load1n above_res
    xload1p_b 22.66 mid_p load1p above_res
    xload1n_b 22.66 mid_n load1n above_res
    xload2p_a 13.715 vdd load2p above_res
    xload2n_a 13.715 vdd load2n above_res
    xload2p_b 13.715 zn load2p above_res
    xload2n_b 13.715 zp load2n above_res
    xcres_a 25.72 vdd cres1 above_res
    xcres_b 25.72 cres2 cres1 above_res
    xcres_c 25.72 cres2 cbias above_res
    xreph_a 28.95 rep_src reph1 above_res
    xreph_b 28.95 reph2 reph1 above_res
    xreph_c 28.95 reph2 vss above_res
}
foreach {inst l upper lower upper_channel} $resistors {
    set bb [lay::res $inst 0.5 $l $x $y]
    lay::pin $inst R1 $upper $upper_channel
    lay::pin $inst R2 $lower above_pairs
    set x [expr {$x + 2.5}]
    set top [expr {max($top, [lindex $bb 3])}]
}

# PMOS SOURCES
set y [lay::channel above_res [expr {$top + 0.5}] 12]
set y [expr {$y + 0.6}]
set entries {
    xretp_1 4.32 2 casc_p pbias vdd
    xretn_1 4.32 2 casc_n pbias vdd
    xretn_2 4.32 2 casc_n pbias vdd
    xretp_2 4.32 2 casc_p pbias vdd
    xpdiode 2 2 pbias pbias vdd
    xrepsrc_1 2 2 vcm pbias vdd
    xrepsrc_2 2 2 vcm pbias vdd
}
set top [row pmos $y 2 $entries above_res above_sources]
set ry [lay::rail $last 1.0 $rowend]
lay::point [expr {$rowend - 0.4}] $ry metal1 vdd above_res

# OFFSET LOOP FILTER
# Each side in its own row, its wells tied to its own end of the filter.
set below above_sources
foreach side {p n} out {zp zn} {
    set y [lay::channel $below [expr {$top + 0.5}] 10]
    set y [expr {$y + 0.6}]
    set entries {}
    set from $out
    set index 0
    foreach l {1 2 4 8 16 32 37} {
        incr index
        set to [expr {$index == 7 ? "filt_$side" : "filt_${side}$index"}]
        lappend entries xfilt${side}$index 0.15 $l $from rep_src $to
        set from $to
    }
    set top [row pmos $y 2 $entries $below filter_$side]
    set ry [lay::rail $last 1.0 $rowend]
    lay::point [expr {$rowend - 0.4}] $ry metal1 filt_$side $below
    set below filter_$side
}

# CAPACITORS
# The filter capacitor as four units in a row, the neutralising pair beside it.
set y [lay::channel $below [expr {$top + 0.5}] 8]
set y [expr {$y + 0.5}]
set x 3
set top $y
foreach {inst size tnet bnet} {
    xneutp 2.2 mid_p zp
    xcfilt1 16.3 filt_p filt_n
    xcfilt2 16.3 filt_p filt_n
    xcfilt3 16.3 filt_p filt_n
    xcfilt4 16.3 filt_p filt_n
    xneutn 2.2 mid_n zn
    xcvcm 8 vcm vss
} {
    set x [expr {$x + $size / 2.0 + 0.6}]
    set bb [lay::cap $inst $size $x $y]
    lay::pin $inst C2 $bnet $below
    lay::pin $inst C1 $tnet above_caps
    set x [expr {$x + $size / 2.0 + 3.0}]
    set top [expr {max($top, [lindex $bb 3])}]
}
lay::channel above_caps [expr {$top + 0.5}] 5

lay::finish {dp dn zp zn vcm vdd vss nb_amp}
lay::write $::env(LAYOUT_DIR)
quit -noprompt
