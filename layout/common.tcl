namespace eval lay {
    variable critical {}
    variable gap 0
    variable order {}
    variable pins {}
    variable chan
    variable cellname
    variable right 0
    variable bare {}
}

proc lay::g {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc lay::rect {layer x1 y1 x2 y2} {
    set x1 [g $x1]; set y1 [g $y1]; set x2 [g $x2]; set y2 [g $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc lay::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc lay::start {name} {
    variable cellname $name
    variable pins {}
    variable right 0
    variable chan
    array unset chan
    units microns
    snap internal
    cellname create $name
    load $name
    box 0 0 0 0
}

# DEVICES
# The device's origin (its centre in the generator) goes to x y. Returns its bounding box.
proc lay::device {inst gen x y args} {
    variable cellname
    variable right
    load $cellname
    box 0 0 0 0
    magic::gencell sg13g2::$gen $inst {*}$args
    set def [instance list celldef $inst]
    select cell $inst
    delete
    load $def
    box 0 0 0 0
    select top cell
    set bb [select bbox]
    foreach label {D G S B R1 R2} {
        # findlabel leaves the box alone on a miss
        box 0 0 0 0
        catch {findlabel $label}
        set b [box values]
        if {$b eq {0 0 0 0} || $b eq {0.0 0.0 0.0 0.0}} continue
        set ::lay::term($inst,$label) [list [expr {$x + [lindex $b 0]}] [expr {$y + [lindex $b 1]}]]
    }
    load $cellname
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $def child 0 0
    identify $inst
    set box [list [expr {$x + [lindex $bb 0]}] [expr {$y + [lindex $bb 1]}] \
                 [expr {$x + [lindex $bb 2]}] [expr {$y + [lindex $bb 3]}]]
    set ::lay::bbox($inst) $box
    if {[lindex $box 2] > $right} { set right [lindex $box 2] }
    return $box
}

# Size of a generated device, for placing rows before drawing them.
proc lay::measure {gen args} {
    variable cellname
    load $cellname
    box 0 0 0 0
    magic::gencell sg13g2::$gen measure_tmp {*}$args
    set def [instance list celldef measure_tmp]
    select cell measure_tmp
    delete
    load $def
    box 0 0 0 0
    select top cell
    set bb [select bbox]
    load $cellname
    return $bb
}

# MOS with contacts at both gate ends; the kit's rules on pSD need both. The generator's Metal2
# on short gate and drain contacts is under the minimum area, so each pin gets a patch. Long
# channels get half the poly contact, or the gate's Metal1 comes within 0.18 um of a 0.15 um
# drain contact.
proc lay::mos {inst type w l xleft ybottom} {
    set options [list w $w l $l nf 1 guard 1 botc 1 topc 1]
    if {$l >= 1} { lappend options polycov 50 viagate 50 }
    # Short and narrow, the generator's drain Metal2 comes within 0.21 um of the gate's, so
    # Via1 on the drains is drawn here instead.
    # Devices named in bare get the same, to keep the Metal2 strips off a sensitive drain.
    set drain diffusion
    if {($w < 1 && $l < 1) || [lsearch $::lay::bare $inst] >= 0} {
        lappend options viasrc 0 viadrn 0
        set drain diffusion_via
    }
    set bb [measure sg13_lv_$type {*}$options]
    set x [expr {$xleft - [lindex $bb 0]}]
    set y [expr {$ybottom - [lindex $bb 1]}]
    device $inst sg13_lv_$type $x $y {*}$options
    foreach term {D S} {
        set side [expr {[lindex $::lay::term($inst,$term) 0] < $x ? -1 : 1}]
        lappend ::lay::term($inst,$term) $drain $side
    }
    lappend ::lay::term($inst,G) gate $y

    # bottom gate contact
    set gy [expr {2 * $y - [lindex $::lay::term($inst,G) 1]}]
    rect metal2 [expr {$x - 0.1}] [expr {$gy - 0.6}] [expr {$x + 0.1}] [expr {$gy + 0.145}]
    return $::lay::bbox($inst)
}

# An n-type ring puts the body in an n-well that the ring ties to its own net.
proc lay::res {inst w l xleft ybottom {nring 0}} {
    set options [list w $w l $l bar 0 guard $nring n_guard $nring]
    set bb [measure rppd {*}$options]
    set x [expr {$xleft - [lindex $bb 0]}]
    set y [expr {$ybottom - [lindex $bb 1]}]
    return [device $inst rppd $x $y {*}$options]
}

# MIM cap with a Metal5 tab from its bottom plate and a TopMetal1 strap from its top plate,
# each ending in a Metal4 landing. Via4 keeps 0.81 um from the MIM (MIM.i) and TopVia1 1.17 um
# from the MIM contacts, so both landings sit outside the plate. With both pins down, the tab
# leaves from the plate's left edge and the strap from its centre.
proc lay::cap {inst size x ybottom {pins up}} {
    set bb [measure cap_cmim w $size l $size]
    set reach [expr {$pins eq "down" ? 2.4 : 1.5}]
    set y [expr {$ybottom + $reach - [lindex $bb 1]}]
    device $inst cap_cmim $x $y w $size l $size
    set plate $::lay::bbox($inst)
    set left [lindex $plate 0]
    set bottom [lindex $plate 1]
    set top [lindex $plate 3]

    # bottom plate tab
    set tx [expr {$pins eq "down" ? $left + 0.3 : $x}]
    rect metal5 [expr {$tx - 0.3}] [expr {$bottom - 1.5}] [expr {$tx + 0.3}] $bottom
    square via4 $tx [expr {$bottom - 1.2}] 0.1
    square metal4 $tx [expr {$bottom - 1.2}] 0.2
    set ::lay::term($inst,C2) [list $tx [expr {$bottom - 1.2}] metal4]

    # top plate strap
    if {$pins eq "down"} {
        set sy [expr {$bottom - 1.5}]
        rect metal6 [expr {$x - 0.82}] [expr {$bottom - 2.4}] [expr {$x + 0.82}] $y
        set outer [expr {$bottom - 2.4}]
    } else {
        set sy [expr {$top + 1.5}]
        rect metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$top + 2.4}]
        set outer [expr {$top + 2.4}]
    }
    square via5 $x $sy 0.31
    square via4 $x $sy 0.1
    square metal4 $x $sy 0.2
    set ::lay::term($inst,C1) [list $x $sy metal4]
    set ::lay::bbox($inst) [list $left [expr {min($bottom - 1.5, $outer)}] [lindex $plate 2] [expr {max($top, $outer)}]]
    return $::lay::bbox($inst)
}

# CHANNELS AND PINS
proc lay::channel {name ybottom tracks} {
    variable chan
    set chan($name) [list $ybottom $tracks]
    return [expr {$ybottom + 0.8 * $tracks + 0.2}]
}

# A pin of a placed device, by terminal, wired to a net in a channel.
proc lay::pin {inst term net channel} {
    variable pins
    set t $::lay::term($inst,$term)
    set layer metal2
    if {[llength $t] > 2} { set layer [lindex $t 2] }
    lappend pins [list $net [lindex $t 0] [lindex $t 1] $layer $channel [lindex $t 3]]
}

# A pin at a free point, on metal1 (a ring rail) or metal2.
proc lay::point {x y layer net channel} {
    variable pins
    lappend pins [list $net $x $y $layer $channel]
}

# Metal1 rail over the bottom edges of the guard rings of a row, at the ring of inst.
proc lay::rail {inst x1 x2} {
    set y [lindex $::lay::term($inst,B) 1]
    # widened outwards only, the gate contact sits just inside the ring
    rect metal1 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.08}]
    return [expr {$y - 0.07}]
}

proc lay::track_y {channel index} {
    variable chan
    return [expr {[lindex $chan($channel) 0] + 0.4 + 0.8 * $index}]
}

# ROUTING
proc lay::finish {ports} {
    variable pins
    variable chan
    variable right

    # Spine columns come first, against stubs that reach across their whole channel.
    set rough {}
    foreach p $pins {
        lassign $p net x y layer channel extra
        lassign $chan($channel) ch count
        set far [expr {$y < $ch ? $ch + 0.8 * $count + 0.2 : $ch}]
        if {$layer eq "diffusion" || $layer eq "diffusion_via"} { set x [expr {$x + 0.4 * $extra}] }
        lappend rough [list $net $x [expr {min($y, $far) - 0.2}] [expr {max($y, $far) + 0.2}]]
        dict set reach $net $channel 1
        lappend pinx($net) $x
        lappend inchannel($channel,$net) $x
    }
    foreach net [lsort [dict keys $reach]] {
        set channels [dict keys [dict get $reach $net]]
        if {[llength $channels] < 2} continue
        set y1 1e9; set y2 -1e9
        foreach channel $channels {
            lassign $chan($channel) ch count
            set y1 [expr {min($y1, $ch)}]
            set y2 [expr {max($y2, $ch + 0.8 * $count + 0.2)}]
        }
        set xs [lsort -real $pinx($net)]
        set centre [lindex $xs [expr {[llength $xs] / 2}]]
        set sx ""
        for {set step 0} {$step < 4000 && $sx eq ""} {incr step} {
            set offset [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.05}]
            set candidate [g [expr {$centre + $offset}]]
            set free 1
            foreach stub $rough {
                lassign $stub other x a1 a2
                if {abs($candidate - $x) < 0.45 && $y1 < $a2 + 0.25 && $a1 < $y2 + 0.25} {
                    set free 0
                    break
                }
            }
            if {$free} { set sx $candidate }
        }
        if {$sx eq ""} { error "no column for the spine of $net" }
        set spine($net) $sx
        lappend rough [list $net $sx $y1 $y2]
        foreach channel $channels { lappend inchannel($channel,$net) $sx }
    }

    # Tracks: nets reached from below take the low tracks, nets reached from above the high
    # ones, with an empty track between the groups to keep the rows apart. Nets whose spans
    # do not overlap share a track.
    foreach name [array names chan] {
        set ch [lindex $chan($name) 0]
        set below {}; set above {}
        foreach p $pins {
            lassign $p net x y layer channel
            if {$channel ne $name} continue
            if {$y < $ch} { dict set below $net 1 } else { dict set above $net 1 }
        }
        set groups {{} {} {}}
        foreach net [dict keys $below] {
            lset groups [expr {[dict exists $above $net] ? 1 : 0}] end+1 $net
        }
        foreach net [dict keys $above] {
            if {![dict exists $below $net]} { lset groups 2 end+1 $net }
        }
        # A net reached from both sides takes a track of its own, above every such net whose
        # stub from below would otherwise run alongside its stub from above.
        set both [lindex $groups 1]
        # nets named in order come first, in that order, nearest the row below
        set preferred {}
        foreach net $::lay::order {
            if {[lsearch $both $net] >= 0} { lappend preferred $net }
        }
        foreach net $both {
            if {[lsearch $preferred $net] < 0} { lappend preferred $net }
        }
        set both $preferred
        lset groups 1 $both
        if {[llength $both] > 1} {
            set under {}
            foreach p $pins {
                lassign $p net x y layer channel extra
                if {$channel ne $name || [lsearch $both $net] < 0} continue
                if {$layer eq "diffusion" || $layer eq "diffusion_via"} { set x [expr {$x + 0.4 * $extra}] }
                if {$y < $ch} { lappend from_below [list $net $x] } else { lappend from_above [list $net $x] }
            }
            foreach a $from_above {
                foreach b $from_below {
                    if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < 0.5} {
                        dict lappend under [lindex $a 0] [lindex $b 0]
                    }
                }
            }
            set sorted {}
            set left $both
            while {[llength $left] > 0} {
                set placed 0
                foreach net $left {
                    set ready 1
                    if {[dict exists $under $net]} {
                        foreach other [dict get $under $net] {
                            if {[lsearch $sorted $other] < 0} { set ready 0 }
                        }
                    }
                    if {$ready} {
                        lappend sorted $net
                        set left [lsearch -all -inline -not -exact $left $net]
                        set placed 1
                        break
                    }
                }
                if {!$placed} { error "channel $name: no track order for $left" }
            }
            lset groups 1 $sorted
            unset -nocomplain from_below from_above
        }
        set index 0
        set groupindex -1
        foreach group $groups {
            incr groupindex
            if {[llength $group] == 0} continue
            if {$index > 0} { incr index }
            if {$groupindex == 1} {
                foreach net $group {
                    set track($name,$net) [track_y $name $index]
                    incr index
                    if {$::lay::gap && [lsearch $::lay::critical $net] >= 0} { incr index }
                }
                continue
            }
            set spans {}
            foreach net $group {
                set xs [lsort -real $inchannel($name,$net)]
                lappend spans [list [expr {[lindex $xs 0] - 0.5}] [expr {max([lindex $xs end], [lindex $xs 0] + 0.6) + 0.5}] $net]
            }
            # critical nets first, so they take the tracks nearest their row
            set ordered {}
            foreach interval [lsort -real -index 0 $spans] {
                if {[lsearch $::lay::critical [lindex $interval 2]] >= 0} { lappend ordered $interval }
            }
            foreach interval [lsort -real -index 0 $spans] {
                if {[lsearch $::lay::critical [lindex $interval 2]] < 0} { lappend ordered $interval }
            }
            set used {}
            foreach interval $ordered {
                lassign $interval low high net
                set slot -1
                for {set t 0} {$t < [llength $used] && $slot < 0} {incr t} {
                    set fits 1
                    foreach taken [lindex $used $t] {
                        if {$low < [lindex $taken 1] + 0.3 && [lindex $taken 0] < $high + 0.3} { set fits 0 }
                    }
                    if {$fits} { set slot $t }
                }
                if {$slot < 0} {
                    lappend used [list [list $low $high]]
                    set slot [expr {[llength $used] - 1}]
                    # with gap set, a critical net keeps the next track empty
                    if {$::lay::gap && [lsearch $::lay::critical $net] >= 0} {
                        lappend used [list [list -1e9 1e9]]
                    }
                } else {
                    lset used $slot [concat [lindex $used $slot] [list [list $low $high]]]
                }
                set slotof($net) $slot
            }
            set count [llength $used]
            # the group above counts its tracks down from the top of the channel, to keep the
            # stubs from the row above short
            set base $index
            if {$groupindex == 2} { set base [expr {max($index, [lindex $chan($name) 1] - $count)}] }
            foreach net $group {
                set slot $slotof($net)
                if {$groupindex == 2} { set slot [expr {$count - 1 - $slot}] }
                set track($name,$net) [track_y $name [expr {$base + $slot}]]
            }
            incr index $count
        }
        set order {}
        foreach key [array names track $name,*] { lappend order [list [lindex [split $key ,] 1] $track($key)] }
        puts "channel $name uses $index of [lindex $chan($name) 1] tracks: [lsort -real -index 1 $order]"
        if {$index > [lindex $chan($name) 1]} {
            error "channel $name needs $index tracks"
        }
    }

    # stubs
    set stubs {}
    foreach p $pins {
        lassign $p net x y layer channel extra
        set ty $track($channel,$net)
        switch $layer {
            diffusion - diffusion_via {
                # narrow devices leave Metal1 and Metal2 under their minimum areas
                rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
                # the stub leaves from outside the contact, clear of the gate stub above it
                set out [expr {$x + 0.4 * $extra}]
                set inner [expr {$x - 0.15 * $extra}]
                set outer [expr {$out + 0.2 * $extra}]
                set half [expr {$layer eq "diffusion" ? 0.15 : 0.1}]
                rect metal2 [expr {min($inner, $outer)}] [expr {$y - $half}] [expr {max($inner, $outer)}] [expr {$y + $half}]
                if {$layer eq "diffusion_via"} { square via1 $x $y 0.1 }
                set x $out
                square via2 $x $y 0.1
            }
            gate {
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.6}]
                square via2 $x $y 0.1
            }
            metal1 {
                square via1 $x $y 0.1
                square metal2 $x $y 0.2
                square via2 $x $y 0.1
            }
            metal2 {
                # the resistor heads' Metal2 is under the minimum area
                square metal2 $x $y 0.22
                square via2 $x $y 0.1
            }
            metal4 { square via3 $x $y 0.1 }
        }
        if {$ty < $y} {
            set y1 [expr {$ty - 0.15}]; set y2 [expr {$y + 0.15}]
        } else {
            set y1 [expr {$y - 0.15}]; set y2 [expr {$ty + 0.15}]
        }
        rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        # a stub closer than the Via3 spacing to one of its own net shares that one's via
        set shared 0
        if {[info exists vias($channel,$net)]} {
            foreach vx $vias($channel,$net) {
                if {abs($vx - $x) < 0.5} {
                    rect metal3 [expr {min($vx, $x) - 0.1}] [expr {$ty - 0.15}] [expr {max($vx, $x) + 0.1}] [expr {$ty + 0.15}]
                    set shared 1
                }
            }
        }
        if {!$shared} {
            square via3 $x $ty 0.1
            lappend vias($channel,$net) $x
        }
        lappend stubs [list $net $x $y1 $y2]
        lappend span($channel,$net) $x
    }

    # a short between stubs of two nets is no DRC error, so look for it here
    set n [llength $stubs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $stubs $i] na xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $stubs $j] nb xb b1 b2
            if {$na eq $nb} {
                # two stubs of one net closer than the Metal3 space are filled, against a notch
                set low [expr {max($a1, $b1)}]
                set high [expr {min($a2, $b2)}]
                if {abs($xa - $xb) < 0.41 && $low < $high} {
                    rect metal3 [expr {min($xa, $xb) - 0.1}] $low [expr {max($xa, $xb) + 0.1}] $high
                }
                continue
            }
            if {abs($xa - $xb) < 0.41 && $a1 < $b2 + 0.21 && $b1 < $a2 + 0.21} {
                error "stubs of $na and $nb collide at x $xa $xb"
            }
        }
    }

    # spines, and the tracks that they join
    set nets {}
    foreach key [array names span] {
        lassign [split $key ,] channel net
        dict lappend nets $net $channel
    }
    foreach net [lsort [dict keys $nets]] {
        set channels [dict get $nets $net]
        if {[info exists spine($net)]} {
            set ys {}
            foreach channel $channels { lappend ys $track($channel,$net) }
            set ys [lsort -real $ys]
            set sx $spine($net)
            rect metal3 [expr {$sx - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$sx + 0.1}] [expr {[lindex $ys end] + 0.15}]
            foreach ty $ys { square via3 $sx $ty 0.1 }
        }
        foreach channel $channels {
            set xs [lsort -real $span($channel,$net)]
            if {[info exists spine($net)]} { lappend xs $spine($net); set xs [lsort -real $xs] }
            set x1 [lindex $xs 0]; set x2 [lindex $xs end]
            # Metal4 minimum area is 0.144 um2
            if {$x2 - $x1 < 0.6} { set x2 [expr {$x1 + 0.6}] }
            set ty $track($channel,$net)
            rect metal4 [expr {$x1 - 0.15}] [expr {$ty - 0.1}] [expr {$x2 + 0.15}] [expr {$ty + 0.1}]
            set first($net) [list $x1 $ty]
        }
    }

    # port labels on the Metal4 tracks, in the schematic's order
    set index 1
    foreach net $ports {
        lassign $first($net) x y
        box [g $x]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.2}]]um [g [expr {$y + 0.1}]]um
        label $net c metal4
        port make $index
        incr index
    }
}

proc lay::write {dir} {
    variable cellname
    load $cellname
    select top cell
    gds write $dir/$cellname.gds
}

# Places MOS fingers left to right from x; each entry is inst w l drain gate source. Pins
# leave downwards for drain and source and upwards for the gate, unless moves names a pin
# (inst.D, inst.G, inst.S) and its channel.
proc lay::row {type y x entries below above {moves {}}} {
    set top $y
    foreach {inst w l drain gate source} $entries {
        set bb [lay::mos $inst $type $w $l $x $y]
        foreach term {D G S} net [list $drain $gate $source] {
            set channel [expr {$term eq "G" ? $above : $below}]
            if {[dict exists $moves $inst.$term]} { set channel [dict get $moves $inst.$term] }
            lay::pin $inst $term $net $channel
        }
        set x [expr {[lindex $bb 2] + 1.0}]
        set top [expr {max($top, [lindex $bb 3])}]
        set ::last $inst
    }
    set ::rowend $x
    return $top
}
