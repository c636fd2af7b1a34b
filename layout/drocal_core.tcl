set top drocal_core

# GRID AND WIRES
# Coordinates are in Magic's internal units of 5 nm.
set u 200                       ;# units per um
set track_width 80
set wide_width 300              ;# ELEC and supply tracks, 1.5 um of met2 for 1.2 mA
set bar_width 60
set wide_nets {ELEC VSS VHV VDD}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
    paint $layer
}
proc pad {layer x y half} {rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]}

# via1 with the extra 30 nm of metal on one axis: met1 along the strip, met2 along the bar
proc via1 {x y {along v}} {
    pad via1 $x $y 26
    if {$along eq "v"} {
        rect metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    } else {
        rect metal1 [expr {$x-32}] [expr {$y-26}] [expr {$x+32}] [expr {$y+26}]
    }
    rect metal2 [expr {$x-32}] [expr {$y-30}] [expr {$x+32}] [expr {$y+30}]
}
proc hwire {layer x1 x2 y width} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    set h [expr {$width/2}]
    rect $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
}
proc vwire {layer x y1 y2 width} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    set h [expr {$width/2}]
    rect $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}

# DEVICE CELLS
# Each parameter set is generated once, saved, and read back for the positions
# of its gates, diffusion contacts and guard ring.
array set geometry {}
proc make_device {type w l nf} {
    global geometry
    set key "$type/$w/$l/$nf"
    if {[info exists geometry($key)]} {return $key}
    if {$type eq "mim"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l m 1]
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 \
            topc 1 botc 0 viagt 100]
    }
    load $cell
    save $cell
    set fh [open "$cell.mag"]; set text [read $fh]; close $fh
    set layer ""
    array set shapes {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend shapes($layer) [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set bbox [list $x1 $y1 $x2 $y2]
        }
    }
    set g [dict create cell $cell type $type bbox $bbox]
    if {$type eq "mim"} {
        set plate [lindex $shapes(mimcapcontact) 0]
        dict set g plate $plate
        # bottom plate, wider than FIXED_BBOX on the right
        set xs {}; set ys {}
        foreach r $shapes(metal3) {lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3]}
        dict set g m3box [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    } else {
        set gates {}
        foreach t {nmos pmos mvnmos mvpmos pmoslvt nmoslvt} {
            if {[info exists shapes($t)]} {set gates [lsort -integer -index 0 $shapes($t)]}
        }
        set yb [lindex $gates 0 1]; set yt [lindex $gates 0 3]
        set strips {}
        foreach r $shapes(viali) {
            lassign $r x1 y1 x2 y2
            if {$y1 >= $yb && $y2 <= $yt} {lappend strips [expr {($x1+$x2)/2}]}
        }
        set strips [lsort -integer -unique $strips]
        set pc [lindex $shapes(polycont) 0]
        set gate_y [expr {([lindex $pc 1]+[lindex $pc 3])/2}]
        set ring_y -1000000
        foreach r $shapes(viali) {
            lassign $r x1 y1 x2 y2
            if {$y1 > $yt && ($y1+$y2)/2 > $ring_y && $y1 > [lindex $pc 3]} {set ring_y [expr {($y1+$y2)/2}]}
        }
        dict set g gates $gates
        dict set g yb $yb
        dict set g yt $yt
        dict set g strips $strips
        dict set g gate_y $gate_y
        dict set g ring_y $ring_y
    }
    set geometry($key) $g
    return $key
}

# ROWS
# A row is a line of devices with its own channel of met2 tracks above it. Every
# terminal goes up on met3 from a short met2 bar to its net's track, or down to the
# channel below for nets the row lists as down. Tracks of nets that reach more than
# one channel end on a met4 trunk at the left. Nets a row lists as low take the
# lowest tracks of its channel, in that order, and nets it lists as high the highest.
# The shielded net runs between two VSS guard tracks in every channel where it is not
# listed high, and its trunk comes first with 10 um of clearance.
set rows {}
set shielded SUM
proc row {items {share {}} {down {}} {low {}} {high {}}} {
    global rows
    lappend rows [dict create items $items share $share down $down low $low high $high]
}

# Nets in low go first, in that order, and nets in high last.
proc order_slots {slots low high} {
    set ranked {}
    foreach members $slots {
        set rank [llength $low]
        foreach net $members {
            set i [lsearch -exact $low $net]
            if {$i >= 0 && $i < $rank} {set rank $i}
            set i [lsearch -exact $high $net]
            if {$i >= 0} {set rank [expr {1000 + $i}]}
        }
        lappend ranked [list $rank $members]
    }
    set slots {}
    foreach item [lsort -integer -index 0 $ranked] {lappend slots [lindex $item 1]}
    return $slots
}
proc dev {type w l nf d g s b} {return [list dev $type $w $l $nf $d $g $s $b]}
proc mim {w l top bottom} {return [list mim $w $l $top $bottom]}

proc net_channel {rindex net} {
    global rows
    if {$net in [dict get [lindex $rows $rindex] down]} {return [expr {$rindex-1}]}
    return $rindex
}

proc item_nets {item} {
    if {[lindex $item 0] eq "dev"} {return [lrange $item 5 8]}
    return [lrange $item 3 4]
}

proc draw_all {x_left ports probes} {
    global rows u track_width wide_width bar_width wide_nets geometry shielded
    set labels [concat $ports $probes]

    # DEVICE CELLS FIRST
    foreach row $rows {
        foreach item [dict get $row items] {
            if {[lindex $item 0] eq "dev"} {make_device {*}[lrange $item 1 4]} else {make_device mim {*}[lrange $item 1 2] 1}
        }
    }
    load $::top

    # NETS OF EACH CHANNEL
    array set in_channel {}
    set nrows [llength $rows]
    for {set r 0} {$r < $nrows} {incr r} {
        foreach item [dict get [lindex $rows $r] items] {
            foreach net [item_nets $item] {
                if {$net eq ""} continue
                set c [net_channel $r $net]
                if {![info exists in_channel($net)] || $c ni $in_channel($net)} {lappend in_channel($net) $c}
            }
        }
    }
    # the shielded trunk goes first, so that no other track passes under it, and the
    # comparator's last, so that its fast nodes stay short
    set trunks {}
    foreach net [lsort [array names in_channel]] {
        if {[llength $in_channel($net)] > 1 || $net in $ports} {lappend trunks $net}
    }
    if {$shielded in $trunks} {
        set trunks [concat $shielded [lsearch -all -inline -not -exact $trunks $shielded]]
    }
    foreach net $::comparator_trunks {
        if {$net in $trunks} {set trunks [concat [lsearch -all -inline -not -exact $trunks $net] $net]}
    }

    # TRUNK COLUMN
    array set trunk_x {}
    array set trunk_w {}
    set x $x_left
    foreach net $trunks {
        set width [expr {$net in $wide_nets ? 600 : 120}]
        set x [expr {$x + $width/2 + 100}]
        set trunk_x($net) $x
        set trunk_w($net) $width
        set x [expr {$x + $width/2 + 100}]
        # 10 um clear of the next trunk, which may run the whole height beside it
        if {$net eq $shielded} {set x [expr {$x + 10*$u}]}
    }
    set x_start [expr {$x + 10*$u}]

    # PLACE AND STRAP
    array set stubs {}
    set y0 0
    set chan_y {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set x $x_start
        set dev_bottom [expr {$y0 + 300}]
        set s_bar_y [expr {$y0 + 100}]
        set top $dev_bottom
        set pending {}
        foreach item [dict get $row items] {
            lassign $item kind
            if {$kind eq "dev"} {
                lassign $item kind type w l nf dnet gnet snet bnet
                set g $geometry([make_device $type $w $l $nf])
                lassign [dict get $g bbox] bx1 by1 bx2 by2
                set ox [expr {$x - $bx1}]
                set oy [expr {$dev_bottom - $by1}]
                getcell [dict get $g cell] child 0 0 parent ${ox}i ${oy}i
                set top [expr {max($top, $oy + $by2)}]
                set strips {}
                foreach s [dict get $g strips] {lappend strips [expr {$s + $ox}]}
                set yb [expr {[dict get $g yb] + $oy}]
                set yt [expr {[dict get $g yt] + $oy}]
                set gy [expr {[dict get $g gate_y] + $oy}]
                set ry [expr {[dict get $g ring_y] + $oy}]
                set yd [expr {($yb + $yt)/2}]
                set xr [expr {$bx2 + $ox}]
                set cols [list S [expr {$xr + 160}] B [expr {$xr + 360}] G [expr {$xr + 560}] D [expr {$xr + 760}]]

                # gates joined over the fingers
                set first [lindex $strips 0]
                set last [lindex $strips end]
                if {$nf > 1} {hwire metal1 [expr {$first + 33}] [expr {$last - 33}] $gy 46}
                set xg [expr {([lindex $strips end-1] + $last)/2}]
                via1 $xg $gy h
                hwire metal2 $xg [dict get $cols G] $gy $bar_width

                # drains on odd strips, sources taken down
                set i 0
                foreach s $strips {
                    if {$i % 2} {
                        via1 $s $yd
                    } else {
                        vwire metal1 $s $s_bar_y $yb 46
                        via1 $s $s_bar_y
                    }
                    incr i
                }
                hwire metal2 [lindex $strips 1] [dict get $cols D] $yd $bar_width
                hwire metal2 $first [dict get $cols S] $s_bar_y $bar_width

                # guard ring
                via1 [expr {$xr - 120}] $ry h
                hwire metal2 [expr {$xr - 120}] [dict get $cols B] $ry $bar_width

                foreach {t net y} [list S $snet $s_bar_y B $bnet $ry G $gnet $gy D $dnet $yd] {
                    if {$net eq ""} continue
                    set sx [dict get $cols $t]
                    rect via2 [expr {$sx-40}] [expr {$y-30}] [expr {$sx+40}] [expr {$y+30}]
                    rect metal3 [expr {$sx-45}] [expr {$y-35}] [expr {$sx+45}] [expr {$y+35}]
                    lappend pending [list $net [net_channel $r $net] $sx $y]
                }
                set x [expr {$xr + 1100}]
            } else {
                lassign $item kind w l tnet bnet
                set g $geometry([make_device mim $w $l 1])
                lassign [dict get $g m3box] bx1 by1 bx2 by2
                set ox [expr {$x - $bx1}]
                set oy [expr {$dev_bottom - $by1}]
                getcell [dict get $g cell] child 0 0 parent ${ox}i ${oy}i
                lassign [dict get $g plate] px1 py1 px2 py2
                set m3top [expr {$by2 + $oy}]
                set xt [expr {$px1 + $ox + 80}]
                # via3 kept 1.34 um clear of the MIM
                set yv [expr {$m3top + 360}]
                vwire metal4 $xt [expr {$py2 + $oy - 100}] [expr {$yv + 40}] 80
                pad via3 $xt $yv 40
                lappend pending [list $tnet [net_channel $r $tnet] $xt $yv]
                set xb [expr {$bx2 + $ox - 100}]
                lappend pending [list $bnet [net_channel $r $bnet] $xb [expr {$m3top - 40}]]
                set top [expr {max($top, $m3top + 400)}]
                set x [expr {$bx2 + $ox + 400}]
            }
        }

        # CHANNEL
        set nets {}
        foreach p $pending {
            lassign $p net c
            if {$c == $r && $net ni $nets} {lappend nets $net}
        }
        if {$r + 1 < $nrows} {
            foreach net [dict get [lindex $rows [expr {$r+1}]] down] {if {$net ni $nets} {lappend nets $net}}
        }
        set slots {}
        set slot_of [dict create]
        foreach group [dict get $row share] {
            set members {}
            foreach net $group {if {$net in $nets} {lappend members $net}}
            if {[llength $members] == 0} continue
            foreach net $members {dict set slot_of $net [llength $slots]}
            lappend slots $members
        }
        foreach net $nets {
            if {![dict exists $slot_of $net]} {
                dict set slot_of $net [llength $slots]
                lappend slots [list $net]
            }
        }
        set high [dict get $row high]
        set slots [order_slots $slots [dict get $row low] $high]
        set i [lsearch -exact $slots $shielded]
        if {$i >= 0 && $shielded ni $high} {
            set slots [linsert $slots [expr {$i + 1}] guard_above]
            set slots [linsert $slots $i guard_below]
        }
        set y [expr {$top + 200}]
        set track_y [dict create]
        foreach members $slots {
            set width $track_width
            foreach net $members {if {$net in $wide_nets} {set width $wide_width}}
            set y [expr {$y + max($width/2, 40) + 60}]
            foreach net $members {dict set track_y $net $y}
            set y [expr {$y + max($width/2, 40) + 60}]
        }
        lappend chan_y $track_y
        set y0 [expr {$y + 200}]

        foreach p $pending {lappend stubs([lindex $p 1]) $p}
        set chan_slots($r) $slots
    }

    # STUBS AND TRACKS
    array set trunk_span {}
    for {set c 0} {$c < $nrows} {incr c} {
        if {![info exists stubs($c)]} continue
        set track_y [lindex $chan_y $c]
        array unset span
        foreach p $stubs($c) {
            lassign $p net ch sx sy
            set ty [dict get $track_y $net]
            vwire metal3 $sx $sy $ty 80
            pad via2 $sx $ty 40
            pad metal3 $sx $ty 45
            lappend span($net) $sx
        }
        if {[info exists span($shielded)]} {
            set x1 [tcl::mathfunc::min {*}$span($shielded) $trunk_x($shielded) $trunk_x(VSS)]
            set x2 [tcl::mathfunc::max {*}$span($shielded)]
            foreach guard {guard_below guard_above} {
                if {![dict exists $track_y $guard]} continue
                set ty [dict get $track_y $guard]
                hwire metal2 [expr {$x1 - 40}] [expr {$x2 + 40}] $ty $track_width
                pad metal3 $trunk_x(VSS) $ty 50
                pad via2 $trunk_x(VSS) $ty 40
                pad via3 $trunk_x(VSS) $ty 40
                lappend trunk_span(VSS) $ty
            }
        }
        foreach net [array names span] {
            set xs $span($net)
            set ty [dict get $track_y $net]
            set width [expr {$net in $wide_nets ? $wide_width : $track_width}]
            if {[info exists trunk_x($net)]} {
                lappend xs $trunk_x($net)
                pad metal3 $trunk_x($net) $ty 50
                pad via2 $trunk_x($net) $ty 40
                pad via3 $trunk_x($net) $ty 40
                lappend trunk_span($net) $ty
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            hwire metal2 [expr {$x1 - 40}] [expr {$x2 + 40}] $ty $width
            set spans($c,$net) [list $x1 $x2]
            if {$net in $probes && ![info exists trunk_x($net)]} {
                box values [expr {$x2 - 40}] [expr {$ty - 40}] [expr {$x2 + 40}] [expr {$ty + 40}]
                label $net c metal2
            }
        }
        # shared slots must not overlap
        foreach members $chan_slots($c) {
            set ivs {}
            foreach net $members {if {[info exists spans($c,$net)]} {lappend ivs $spans($c,$net)}}
            set ivs [lsort -integer -index 0 $ivs]
            for {set i 1} {$i < [llength $ivs]} {incr i} {
                if {[lindex $ivs $i 0] - [lindex $ivs [expr {$i-1}] 1] < 200} {
                    error "channel $c: shared slot overlaps: $members"
                }
            }
        }
    }

    # TRUNKS
    foreach net $trunks {
        if {![info exists trunk_span($net)]} continue
        set ys $trunk_span($net)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 200}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 200}]
        vwire metal4 $trunk_x($net) $y1 $y2 $trunk_w($net)
        if {$net in $labels} {
            set x $trunk_x($net)
            box values [expr {$x - 40}] [expr {$y2 - 160}] [expr {$x + 40}] [expr {$y2 - 80}]
            label $net c metal4
            set ::label_at($net) [box values]
        }
    }
}

# Splits a series chain into rows. Nets that join neighbours inside a row share one
# track; the net that joins two rows runs in the lower row's channel.
proc chain_rows {items per_row {tail {}}} {
    set chunks {}
    for {set i 0} {$i < [llength $items]} {incr i $per_row} {
        lappend chunks [lrange $items $i [expr {$i + $per_row - 1}]]
    }
    lset chunks end [concat [lindex $chunks end] $tail]
    set down {}
    foreach chunk $chunks {
        set drains {}; set sources {}
        foreach item $chunk {
            if {[lindex $item 0] ne "dev"} continue
            lappend drains [lindex $item 5]
            lappend sources [lindex $item 7]
        }
        set inner {}
        foreach net $drains {if {$net in $sources && $net ni $inner} {lappend inner $net}}
        row $chunk [list $inner] $down
        set down [list [lindex $chunk end 5]]
    }
}

proc repeat {count item} {
    set items {}
    for {set i 0} {$i < $count} {incr i} {lappend items $item}
    return $items
}

proc rows_of {items per_row {dummy {}}} {
    for {set i 0} {$i < [llength $items]} {incr i $per_row} {
        set line [lrange $items $i [expr {$i + $per_row - 1}]]
        if {$dummy ne ""} {set line [concat [list $dummy] $line [list $dummy]]}
        row $line
    }
}

# OUTPUT STAGE
set n_unit {nfet_g5v0d10v5 4 8.5}
set n_cas {nfet_g5v0d10v5 4 1}
set p_unit {pfet_g5v0d10v5 6 4.25}
set p_cas {pfet_g5v0d10v5 8 1}
set leg_units 40                ;# P, units of a main leg per LSB
set ladder_stages 25            ;# S
set ladder_cas {nfet_g5v0d10v5 1 12}
set steer {nfet_g5v0d10v5 0.5 0.5}
set copy_units 4                ;# 2^k x this many copy and chain units, 10:1 from the leg
set copy_level {pfet_g5v0d10v5 4 4}
set mirror_low {pfet_01v8_lvt 20 20}
set mirror_cas {pfet_01v8_lvt 4 4}
set sink_switch_w {0.42 0.42 0.42 0.84 1.68 3.36}
set sink_switch_p_w {1 1 1 2 4 8}
set source_switch_w {1 1 1 2 4 8}
set sink_cancel {{13.08 1} {18.57 1} {17.89 2} {17.89 4} {19.12 7} {19.6 15}}   ;# side and count
set source_cancel {{4.68 1} {6.72 1} {9.59 1} {13.65 1} {19.39 1} {19.45 2}}
set sink_lift {{14.14 1} {20 1} {20 2} {20 4} {20 8} {20 16}}        ;# 10 fF a leg unit
set sink_pairs_per_row 2
set source_pairs_per_row 3

proc unit {spec nf d g s b} {return [dev {*}$spec $nf $d $g $s $b]}

proc sink_ladder {k} {
    global n_unit ladder_stages ladder_cas steer
    set n [expr {1 << $k}]
    set items {}
    set below VSS
    for {set i 0} {$i < $ladder_stages} {incr i} {
        set above [expr {$i == $ladder_stages - 1 ? "sink_top$k" : "sink_rung${k}_[expr {$i+1}]"}]
        lappend items [unit $n_unit $n $above vbn $below VSS]
        set below $above
    }
    lappend items [unit $ladder_cas $n sink_steer$k vcn sink_top$k VSS]
    return $items
}

proc chain_ladder {k} {
    global n_unit ladder_stages ladder_cas
    set n [expr {1 << $k}]
    set items {}
    set below VSS
    for {set i 0} {$i < $ladder_stages} {incr i} {
        set above [expr {$i == $ladder_stages - 1 ? "chain_top$k" : "chain_rung${k}_[expr {$i+1}]"}]
        lappend items [unit $n_unit $n $above chain_gate$k $below VSS]
        set below $above
    }
    lappend items [unit $ladder_cas $n mirror_cas$k vcn chain_top$k VSS]
    return $items
}

proc outstage_bit {k} {
    global n_unit n_cas p_unit p_cas leg_units steer copy_units copy_level mirror_low mirror_cas
    global sink_switch_w sink_switch_p_w source_switch_w sink_cancel source_cancel sink_lift
    global sink_pairs_per_row source_pairs_per_row
    set n [expr {1 << $k}]
    set row_width 1000               ;# um, for wrapping ladders
    set stage_width [expr {$n * 8.79 + 6.5}]
    set per_row [expr {max(1, int($row_width / $stage_width))}]

    # sink legs around the sink replica
    set pair [list [unit $n_unit $leg_units sink_mid$k vbn VSS VSS] \
                  [unit $n_cas $leg_units ELEC sink_gate$k sink_mid$k VSS]]
    set legs [repeat $n $pair]
    set half [expr {$n / 2}]
    set dummy [unit $n_unit 2 VSS VSS VSS VSS]
    rows_of [concat {*}[lrange $legs 0 [expr {$half - 1}]]] [expr {2 * $sink_pairs_per_row}] $dummy
    chain_rows [sink_ladder $k] $per_row [list \
        [unit $steer 1 SUM SNK$k sink_steer$k VSS] \
        [unit $steer 1 DUMP SNKB$k sink_steer$k VSS]]
    rows_of [concat {*}[lrange $legs $half end]] [expr {2 * $sink_pairs_per_row}] $dummy

    # switches and kick cancellation
    set ws [lindex $sink_switch_w $k]
    set wp [lindex $sink_switch_p_w $k]
    set wsrc [lindex $source_switch_w $k]
    lassign [lindex $sink_cancel $k] side count
    set items [list \
        [dev nfet_01v8 $ws 0.15 1 sink_gate$k SNK$k vcn_main VSS] \
        [dev pfet_01v8 $wp 0.15 1 sink_gate$k SNKB$k vcn_main VDD] \
        [dev nfet_01v8 $ws 0.15 1 sink_gate$k SNKB$k VSS VSS] \
        [dev nfet_g5v0d10v5 0.42 0.5 1 sink_gate$k NOVDD VSS VSS] \
        [dev nfet_01v8 0.42 0.15 1 sink_cancel$k SNK$k VSS VSS] \
        [dev pfet_01v8 0.42 0.15 1 sink_cancel$k SNK$k VDD VDD]]
    lappend items {*}[repeat $count [mim $side $side sink_cancel$k vbn]]
    lassign [lindex $sink_lift $k] side count
    lappend items {*}[repeat $count [mim $side $side sink_gate$k sink_mid$k]]
    lassign [lindex $source_cancel $k] side count
    lappend items \
        [dev pfet_g5v0d10v5 $wsrc 0.5 1 source_gate$k SRCHB$k vcp_main VHV] \
        [dev pfet_g5v0d10v5 $wsrc 0.5 1 source_gate$k SRCH$k VHV VHV] \
        [dev nfet_g5v0d10v5 0.42 0.5 1 source_cancel$k SRCHB$k VSS VSS] \
        [dev pfet_g5v0d10v5 0.42 0.5 1 source_cancel$k SRCHB$k VHV VHV]
    lappend items {*}[repeat $count [mim $side $side source_cancel$k vbp]]
    rows_of $items 8

    # source legs around the copy units
    set pair [list [unit $p_unit $leg_units source_mid$k vbp VHV VHV] \
                  [unit $p_cas $leg_units ELEC source_gate$k source_mid$k VHV]]
    set legs [repeat $n $pair]
    set dummy [unit $p_unit 2 VHV VHV VHV VHV]
    rows_of [concat {*}[lrange $legs 0 [expr {$half - 1}]]] [expr {2 * $source_pairs_per_row}] $dummy
    set copies [expr {$copy_units * $n}]
    row [list \
        [unit $p_unit $copies copy_mid$k vbp VHV VHV] \
        [unit $p_cas $copies copy_drop$k vcp copy_mid$k VHV] \
        [unit $copy_level $copies chain_gate$k VDD copy_drop$k VHV]]
    row [list \
        [unit $n_unit $copies chain_mid$k chain_gate$k VSS VSS] \
        [unit $n_cas $copies chain_gate$k vcn chain_mid$k VSS]]
    rows_of [concat {*}[lrange $legs $half end]] [expr {2 * $source_pairs_per_row}] $dummy

    # source replica ladder and mirror
    chain_rows [chain_ladder $k] $per_row
    row [list \
        [unit $mirror_low $n mirror_in$k mirror_in$k VDD VDD] \
        [unit $mirror_cas $n mirror_cas$k mirror_cas$k mirror_in$k VDD]]
    row [list \
        [unit $mirror_low $n mirror_mid$k mirror_in$k VDD VDD] \
        [unit $mirror_cas $n source_steer$k mirror_cas$k mirror_mid$k VDD] \
        [unit $steer 1 source_steer$k SRC$k SUM VSS] \
        [unit $steer 1 source_steer$k SRCB$k DUMP VSS]]
}

proc outstage_bias {} {
    global n_unit n_cas p_unit
    set load_units 200
    set load_nf 40
    set caps_per_row 25

    # sink bias
    row [list \
        [unit $n_unit 10 ref_n_mid vbn VSS VSS] \
        [unit $n_cas 10 IREF_N vcn ref_n_mid VSS] \
        [dev nfet_g5v0d10v5 60 0.5 1 VHV IREF_N vbn VSS] \
        [dev nfet_g5v0d10v5 60 0.5 1 ICAS_N ICAS_N vcn VSS] \
        [dev nfet_g5v0d10v5 2 8 1 vcn vcn VSS VSS] \
        [dev nfet_g5v0d10v5 60 0.5 4 VHV ICAS_N vcn_main VSS] \
        [unit $n_unit 25 vcn_main vbn VSS VSS]]
    row [repeat 3 [unit $n_unit 25 vcn_main vbn VSS VSS]]
    rows_of [repeat [expr {$load_units / $load_nf}] [unit $n_unit $load_nf vbn vbn VSS VSS]] 2
    rows_of [concat [repeat 31 [mim 20 20 IREF_N VSS]] [repeat 6 [mim 20 20 ICAS_N VSS]] \
        [repeat 25 [mim 20 20 vcn_main VSS]]] $caps_per_row

    # source bias
    row [list \
        [unit $p_unit 10 ref_p_mid vbp VHV VHV] \
        [dev pfet_g5v0d10v5 8 1 10 IREF_P vcp ref_p_mid VHV] \
        [dev pfet_g5v0d10v5 120 0.5 1 VSS IREF_P vbp VHV] \
        [dev pfet_g5v0d10v5 2 4 1 vcp vcp VHV VHV] \
        [dev pfet_g5v0d10v5 120 0.5 1 ICAS_P ICAS_P vcp VHV] \
        [dev pfet_g5v0d10v5 120 0.5 1 VSS ICAS_P vcp_main VHV] \
        [unit $p_unit 25 vcp_main vbp VHV VHV]]
    rows_of [repeat [expr {$load_units / $load_nf}] [unit $p_unit $load_nf vbp vbp VHV VHV]] 3
    rows_of [concat [repeat 31 [mim 20 20 IREF_P VHV]] [repeat 6 [mim 20 20 ICAS_P VHV]] \
        [repeat 25 [mim 20 20 vcp_main VHV]]] $caps_per_row
}

# INTEGRATOR
proc integrator {} {
    set cint_units 40
    set cint_side 30
    set caps_per_row 10
    row [list \
        [dev pfet_01v8 4 2 1 IB_OTA IB_OTA VDD VDD] \
        [dev pfet_01v8 4 2 2 TAIL IB_OTA VDD VDD] \
        [dev pfet_01v8_lvt 10 1 1 D1 SUM TAIL TAIL] \
        [dev pfet_01v8_lvt 10 1 2 D2 VREF TAIL TAIL] \
        [dev pfet_01v8_lvt 10 1 1 D1 SUM TAIL TAIL] \
        [dev pfet_01v8 8 1 1 D3 D3 VDD VDD] \
        [dev pfet_01v8 8 1 2 VX D3 VDD VDD] \
        [dev nfet_01v8 2 2 1 D1 D1 VSS VSS] \
        [dev nfet_01v8 2 2 1 D3 D1 VSS VSS] \
        [dev nfet_01v8 2 2 1 D2 D2 VSS VSS] \
        [dev nfet_01v8 2 2 2 VX D2 VSS VSS] \
        [dev nfet_01v8 6 0.15 1 VX RST SUM VSS] \
        [dev pfet_01v8 6 0.5 1 VX RSTB SUM VDD]]
    set dummy [mim $cint_side $cint_side VSS VSS]
    row [repeat [expr {$caps_per_row + 2}] $dummy]
    rows_of [repeat $cint_units [mim $cint_side $cint_side SUM VX]] $caps_per_row $dummy
    row [repeat [expr {$caps_per_row + 2}] $dummy]
}

# HOLD SWITCH
# TRK and TRKB go down to the channel below, away from VH and SUM. The hold channel then
# carries no switch line, and VH takes its highest track with SUM under it, so that VH
# meets no other riser. The switches have VH on their drains and come in this order
# because that left the least difference between the TRK and TRKB coupling into VH
# (0.01 fF). The MID tie on TRK couples 0.5 fF into SUM, which moves VX by +13 uV on
# the hold edge.
proc hold {} {
    row [list \
        [dev nfet_01v8 0.42 0.15 1 MID TRK AZ VSS] \
        [dev pfet_01v8 0.42 0.15 1 MID TRKB AZ VDD] \
        [dev pfet_01v8_lvt 0.42 0.35 1 SUM TRK MID VDD] \
        [dev pfet_01v8 0.84 0.15 1 VH TRKB MID VDD] \
        [dev nfet_01v8 0.42 0.15 1 VH TRK MID VSS] \
        [dev nfet_01v8 0.42 0.15 1 VH TRKB VH VSS] \
        [dev pfet_01v8 0.42 0.15 1 VH TRK VH VDD] \
        {*}[repeat 5 [mim 30 30 VH SUM]]] {} {TRK TRKB} {MID AZ VDD} {SUM VH}
}

# COMPARATOR
# The hold switch sits between the decision row and the preamplifier, so that VH runs
# in one channel, and the fourth stage sits over the preamplifier, so that A2P and A2N
# do too. The nets that still join two channels get the trunks nearest the rows.
set comparator_trunks {A4N ABOVE AZ}

proc comparator_decision {} {
    row [list \
        [dev pfet_01v8 0.5 0.5 2 BELOW ABOVE VDD VDD] \
        [dev nfet_01v8 0.5 1 1 BELOW A4N VSS VSS] \
        [dev pfet_01v8 0.42 0.5 1 BELOW GATED VDD VDD] \
        [dev pfet_01v8 0.42 0.15 1 GATED BELOW VDD VDD] \
        [dev pfet_01v8 0.84 0.15 1 GATED EN VDD VDD] \
        [dev nfet_01v8 0.42 0.15 1 GATED BELOW NAND VSS] \
        [dev nfet_01v8 0.84 0.15 1 NAND EN VSS VSS] \
        [dev pfet_01v8 1.68 0.15 1 STOP GATED VDD VDD] \
        [dev nfet_01v8 0.84 0.15 1 STOP GATED VSS VSS]]
}

proc comparator_input {} {
    row [list \
        [dev pfet_01v8 4 2 1 IB_CMP IB_CMP VDD VDD] \
        [dev pfet_01v8 4 2 3 T1 IB_CMP VDD VDD] \
        [dev pfet_01v8 4 2 3 T2 IB_CMP VDD VDD] \
        [dev pfet_01v8 4 2 2 T4 IB_CMP VDD VDD] \
        [dev pfet_01v8 1.3 2 1 TF IB_CMP VDD VDD] \
        [dev pfet_01v8_lvt 8 0.75 1 A1P VX T1 T1] \
        [dev pfet_01v8_lvt 8 0.75 1 A1N VH T1 T1] \
        [dev nfet_01v8 0.56 2 1 A1P A1P VSS VSS] \
        [dev nfet_01v8 0.56 2 1 A1N A1N VSS VSS] \
        [dev nfet_01v8 0.42 2 1 A1P A1N VSS VSS] \
        [dev nfet_01v8 0.42 2 1 A1N A1P VSS VSS] \
        [dev pfet_01v8_lvt 2.5 0.75 1 A2P A1N T2 T2] \
        [dev pfet_01v8_lvt 2.5 0.75 1 A2N A1P T2 T2] \
        [dev nfet_01v8 0.56 2 1 A2P A2P VSS VSS] \
        [dev nfet_01v8 0.56 2 1 A2N A2N VSS VSS] \
        [dev nfet_01v8 0.42 2 1 A2P A2N VSS VSS] \
        [dev nfet_01v8 0.42 2 1 A2N A2P VSS VSS]] {} {VH}
}

proc comparator_stage4 {} {
    row [list \
        [dev pfet_01v8_lvt 0.5 2 1 F1 A2N TF TF] \
        [dev pfet_01v8_lvt 0.5 2 1 AZ A2P TF TF] \
        [dev nfet_01v8 1.4 2 1 F1 F1 VSS VSS] \
        [dev nfet_01v8 1.4 2 1 AZ F1 VSS VSS] \
        [dev pfet_01v8_lvt 8 0.5 1 A4P A2N T4 T4] \
        [dev pfet_01v8_lvt 8 0.5 1 A4N A2P T4 T4] \
        [dev nfet_01v8 2 4 1 A4P A4P VSS VSS] \
        [dev nfet_01v8 2 4 1 A4N A4N VSS VSS] \
        [dev nfet_01v8 0.5 1 2 M9 A4N VSS VSS] \
        [dev pfet_01v8 0.5 0.5 4 M9 M9 VDD VDD] \
        [dev pfet_01v8 0.5 0.5 4 ABOVE M9 VDD VDD] \
        [dev nfet_01v8 0.5 1 2 ABOVE A4P VSS VSS] \
        [dev pfet_01v8_lvt 2 0.35 1 M9 M9 ABOVE VDD]] {} {A2P A2N T4 TF}
}

# TOP
set ports {VDD VSS VHV ELEC DUMP VREF IREF_N ICAS_N IREF_P ICAS_P IB_OTA IB_CMP
    SNK0 SNK1 SNK2 SNK3 SNK4 SNK5 SNKB0 SNKB1 SNKB2 SNKB3 SNKB4 SNKB5
    SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRCB0 SRCB1 SRCB2 SRCB3 SRCB4 SRCB5
    SRCH0 SRCH1 SRCH2 SRCH3 SRCH4 SRCH5 SRCHB0 SRCHB1 SRCHB2 SRCHB3 SRCHB4 SRCHB5
    RST RSTB TRK TRKB EN STOP NOVDD}
set probes {SUM VX VH}
comparator_decision
hold
comparator_input
comparator_stage4
integrator
foreach k {0 1 2 3 4 5} {outstage_bit $k}
outstage_bias

snap internal
draw_all 0 $ports $probes

set index 1
foreach net $ports {
    if {![info exists label_at($net)]} {error "port $net is not drawn"}
    box values {*}$label_at($net)
    port make $index
    incr index
}
select top cell
save $top
gds write $top
quit -noprompt
