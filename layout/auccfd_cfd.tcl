source [file join [file dirname [info script]] common.tcl]

lay::start auccfd_cfd

# INPUT BIAS
# Four rows of pseudo-resistor segments, each chain split after its third segment. The gates
# go to vss above each row, the rings to vdd along its bottom. The last segment of each chain
# stands in the ladder row under the capacitors, so dp and dn never leave their channel.
set segments {
    p {vcm biasp1 45 biasp1 biasp2 64 biasp2 biasp3 64}
    p {biasp3 biasp4 64 biasp4 biasp5 32 biasp5 biasp6 16 biasp6 biasp7 8 biasp7 biasp8 4 biasp8 biasp9 2}
    n {vcm biasn1 45 biasn1 biasn2 64 biasn2 biasn3 64}
    n {biasn3 biasn4 64 biasn4 biasn5 32 biasn5 biasn6 16 biasn6 biasn7 8 biasn7 biasn8 4 biasn8 biasn9 2}
}
set below below_bias
set top -0.5
set count 0
foreach {side row} $segments {
    incr count
    set y [lay::channel $below [expr {$top + 0.5}] 6]
    set y [expr {$y + 0.6}]
    set x 2
    set top $y
    set above bias_row$count
    foreach {a b l} $row {
        set inst xbias${side}[incr index($side)]
        set bb [lay::mos $inst pmos 0.15 $l $x $y]
        lay::pin $inst D $a $below
        lay::pin $inst S $b $below
        lay::pin $inst G vss $above
        set x [expr {[lindex $bb 2] + 1.5}]
        set top [expr {max($top, [lindex $bb 3])}]
        set last $inst
    }
    set ry [lay::rail $last 1.2 $x]
    lay::point [expr {$x - 0.4}] $ry metal1 vdd $below
    set below $above
}

# CAPACITOR COLUMNS
# The fraction divider first, as one common-centroid row (top, bottom, top, bottom, top) beside
# the first ladder resistor, which shares pa with it. Then the ladder and trim units grouped by
# node, each ladder resistor under the group of the node it feeds, and the two coupling units
# last, next to the lad4 group.
set caps {
    xtop1 4.75 dn pa
    xbottom1 4.75 dn vss
    xtop2 4.75 dn pa
    xbottom2 4.75 dn vss
    xtop3 4.75 dn pa
    xc1 3.33 lad1 vss
    xc2 4.74 lad2 vss
    xtrim3a 2.66 lad3 sw3a
    xtrim3b 2.66 lad3 sw3b
    xc3 2.3 lad3 vss
    xtrim3c 2.66 lad3 sw3b
    xtrim4a 2.66 lad4 sw4a
    xtrim4b 2.66 lad4 sw4b
    xc4 4 lad4 vss
    xtrim4c 2.66 lad4 sw4b
    xcoupa 7.5 dp lad4
    xcoupb 7.5 dp lad4
}
set x 2
foreach {inst size tnet bnet} $caps {
    set x [expr {$x + $size / 2.0 + 0.6}]
    set centre($inst) $x
    set x [expr {$x + $size / 2.0 + 2.6}]
}

# LADDER RESISTORS
# Alternate ends face up, so lad2, lad4 and pa stay in the channel under the capacitors.
set y [lay::channel $below [expr {$top + 0.5}] 8]
set y [expr {$y + 0.6}]
set top $y
foreach {inst l upper lower under} {xr1 15.41 pa lad1 xc1 xr2 7.63 lad2 lad1 xc2 xr3 5.68 lad2 lad3 xc3 xr4 3.74 lad4 lad3 xc4} {
    set bb [lay::res $inst 0.5 $l [expr {$centre($under) - 0.5}] $y]
    lay::pin $inst R1 $upper above_ladder
    lay::pin $inst R2 $lower $below
    set top [expr {max($top, [lindex $bb 3])}]
}

# delay-code switches, each under the first trim unit it switches, so sw3a to sw4b stay in
# the channel under the capacitors
foreach {inst w drain gate under} {xsw3a 1 sw3a dly0 xtrim3a xsw3b 2 sw3b dly1 xtrim3b xsw4a 1 sw4a dly0 xtrim4a xsw4b 2 sw4b dly1 xtrim4b} {
    set xleft [expr {$centre($under) - 1.2}]
    set bb [lay::mos $inst nmos $w 0.13 $xleft $y]
    lay::pin $inst D $drain above_ladder
    lay::pin $inst S vss above_ladder
    lay::pin $inst G $gate $below
    set ry [lay::rail $inst [expr {$xleft - 0.5}] [expr {[lindex $bb 2] + 0.5}]]
    lay::point [expr {[lindex $bb 2] + 0.1}] $ry metal1 vss $below
    set top [expr {max($top, [lindex $bb 3])}]
}

# last bias segments, under the units on dp and dn
foreach {inst chain net under} {xbiasn10 biasn9 dn xtop2 xbiasp10 biasp9 dp xcoupa} {
    set xleft [expr {$centre($under) - 1.5}]
    set bb [lay::mos $inst pmos 0.15 1 $xleft $y]
    lay::pin $inst D $chain $below
    lay::pin $inst S $net above_ladder
    lay::pin $inst G vss above_ladder
    set ry [lay::rail $inst [expr {$xleft - 0.5}] [expr {[lindex $bb 2] + 0.5}]]
    lay::point [expr {[lindex $bb 2] + 0.1}] $ry metal1 vdd $below
    set top [expr {max($top, [lindex $bb 3])}]
}

# CAPACITORS
# Both plates of every unit are wired from below.
set y [lay::channel above_ladder [expr {$top + 0.5}] 12]
set y [expr {$y + 0.5}]
foreach {inst size tnet bnet} $caps {
    lay::cap $inst $size $centre($inst) $y down
    lay::pin $inst C2 $bnet above_ladder
    lay::pin $inst C1 $tnet above_ladder
}

lay::finish {pa dp dn vcm dly1 dly0 vdd vss}
lay::write $::env(LAYOUT_DIR)
quit -noprompt
