source [file join [file dirname [info script]] common.tcl]

lay::start auccfd_zcd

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

# TAILS AND SINKS
set y [lay::channel below_tails 0 8]
set y [expr {$y + 0.6}]
set top [row nmos $y 2 {
    xtref 2 1 yref nb_disc vss
    xtsig 4.8 1 tsig nb_disc vss
    xtthr 4.8 1 tthr nb_disc vss
    xtamp 4.8 1 tamp nb_disc vss
    xtcmp 4.8 1 tcmp nb_disc vss
    xsk 4.8 1 cmp nb_disc vss
} below_tails above_tails]
set ry [lay::rail $last 1.0 $rowend]
lay::point 1.3 $ry metal1 vss below_tails

# INPUT PAIRS
# Signal and threshold pairs as two common-centroid quads of half-width fingers between
# shorted dummies, then the second stage and the converter pairs.
set y [lay::channel above_tails [expr {$top + 0.5}] 14]
set y [expr {$y + 0.6}]
set top [row nmos $y 2 {
    xdummy_l 1.5 0.25 vss vss vss
    xsig1_1 1.5 0.25 on zp tsig
    xsig2_1 1.5 0.25 op zn tsig
    xsig2_2 1.5 0.25 op zn tsig
    xsig1_2 1.5 0.25 on zp tsig
    xthr1_1 1.5 0.25 on gb tthr
    xthr2_1 1.5 0.25 op xref tthr
    xthr2_2 1.5 0.25 op xref tthr
    xthr1_2 1.5 0.25 on gb tthr
    xdummy_r 1.5 0.25 vss vss vss
    xamp1 1 0.18 an op tamp
    xamp2 1 0.18 ap on tamp
    xcmp1 1 0.13 o1 ap tcmp
    xcmp2 1 0.13 dd an tcmp
} above_tails above_pairs]
set ry [lay::rail $last 1.0 $rowend]
lay::point 1.3 $ry metal1 vss above_tails

# LOGIC, NMOS
set y [lay::channel above_pairs [expr {$top + 0.5}] 19]
set y [expr {$y + 0.6}]
set top [row nmos $y 2 {
    xbfn 0.5 0.13 trigb cmp vss
    xtgn 0.5 0.13 trig trigb vss
    xsn1 1 0.13 seenb arm sx
    xsn2 1 0.13 sx trig vss
    xsn3 1 0.13 sx seen vss
    xsin 0.5 0.13 seen seenb vss
    xhn1 1.5 0.13 hitb arm hx
    xhn2 1.5 0.13 hx trigb hz
    xhn3 1.5 0.13 hz seen vss
    xhn4 1 0.13 hx hit vss
    xhon 1 0.13 hit hitb vss
} above_pairs above_nlogic]
set ry [lay::rail $last 1.0 $rowend]
lay::point 1.3 $ry metal1 vss above_pairs

# LOGIC, MUX AND MIRROR, PMOS
set y [lay::channel above_nlogic [expr {$top + 0.5}] 20]
set y [expr {$y + 0.6}]
set top [row pmos $y 2 {
    xmuxy 0.5 0.13 gb trig yref
    xmuxx 0.5 0.13 gb trigb xret
    xld 0.5 0.13 dd dd vdd
    xlo 0.5 0.13 o1 dd vdd
    xcs 1 0.13 cmp o1 vdd
    xbfp 1 0.13 trigb cmp vdd
    xtgp 1 0.13 trig trigb vdd
    xsp1 1 0.13 seenb arm vdd
    xsp2 2 0.13 seenb trig sy
    xsp3 2 0.13 sy seen vdd
    xsip 1 0.13 seen seenb vdd
    xhp1 1 0.13 hitb arm vdd
    xhp2 2 0.13 hitb hit hy
    xhp3 2 0.13 hy trigb vdd
    xhp4 2 0.13 hy seen vdd
    xhop 2 0.13 hit hitb vdd
} above_nlogic above_plogic]
set ry [lay::rail $last 1.0 $rowend]
lay::point [expr {$rowend - 0.4}] $ry metal1 vdd above_nlogic

# RESISTORS
# Bodies in n-wells on vdd, as in the schematic. The loads are split in series halves and
# interdigitated; every extra pair of heads adds 140 ohm, so the pieces are 0.27 um short
# of their share of the schematic's length.
set y [lay::channel above_plogic [expr {$top + 0.5}] 21]
set y [expr {$y + 0.6}]
set x 2
set top $y
set resistors {
    xrlp_a 23.865 vdd rlp
    xrln_a 23.865 vdd rln
    xrlp_b 23.865 on rlp
    xrln_b 23.865 op rln
    xrap_a 23.865 vdd rap
    xran_a 23.865 vdd ran
    xrap_b 23.865 ap rap
    xran_b 23.865 an ran
    xrthr 19.52 xret yref
    xrret 4.88 xref xret
    xrtop_a 45.78 vdd rtop1
    xrtop_b 45.78 rtop2 rtop1
    xrtop_c 45.78 rtop2 rtop3
    xrtop_d 45.78 rtop4 rtop3
    xrtop_e 45.78 rtop4 xref
}
foreach {inst l upper lower} $resistors {
    set bb [lay::res $inst 0.5 $l $x $y 1]
    lay::pin $inst R1 $upper above_res
    lay::pin $inst R2 $lower above_plogic
    set x [expr {[lindex $bb 2] + 1.0}]
    set top [expr {max($top, [lindex $bb 3])}]
    set last $inst
}
set ry [lay::rail $last 1.0 $x]
lay::point [expr {$x - 0.4}] $ry metal1 vdd above_plogic
lay::channel above_res [expr {$top + 0.5}] 12

lay::finish {zp zn arm hit vdd vss nb_disc}
lay::write $::env(LAYOUT_DIR)
quit -noprompt
