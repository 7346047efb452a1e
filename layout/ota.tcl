# Folded-cascode OTA layout

# Start from an empty cell
# load reads the ota.mag of the last build, and every shape below would be
# painted over the old ones, so the old file is removed first.
file delete -force ota.mag
load ota

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# land a met1 line on a met2 track
proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# land a met3 pad on met2
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# land a met4 pad on met3
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# run a met1 strip from its end to a track, then land it
proc strip_to {x low high y} {
    if {$y < $low + 0.16} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$low + 0.1}]
    } elseif {$y > $high - 0.16} {
        rect metal1 [expr {$x - 0.115}] [expr {$high - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    }
    via1 $x $y
}

# widen a track's span to reach x
proc reach {key x} {
    global span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] low high
        dict set span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}

proc track_y {key} {
    global track
    if {![dict exists $track $key]} { error "ota: no track $key" }
    return [dict get $track $key]
}

# Set the floor plan
# Rows run across the cell, each with its matched group centred on x = 0.
# Tall rows carry their source and drain tracks on met2 over the device
# bodies, the short rows r3 and r4 drop their strips into channel c3, and
# each row's gate pads reach the channel on its gate side. Met1 columns in
# the two gutters join one net's tracks in different rows. A net of the N
# half takes a left column and its P twin the mirrored column on the right,
# and both tracks of a pair span the same width, so the halves have equal
# lengths. The row edge is the ring top of a row with its gates up and the
# ring bottom of one with its gates down.
set pitch_track 0.7
set row_edge {r7 14.26 r6 16.16 r5 41.38 r4 44.68 r3 65.4 r2 84.51 r1 105.72}
set track {
    bottom:vss 0.0
    c6:inn 14.86 c6:inp 15.56
    c4:nbias 41.98 c4:ibias 42.68 c4:vbcm 43.38 c4:cmfb 44.08
    c2:ncasc 66.0 c2:enb 66.7 c2:en 67.4
    c1:pcasc 85.11 c1:en 85.81
    c0:pbias 106.32 c0:vdd 107.22
}

# Stack channel c3
# Tracks for r4 lie below those for r3, so that the strips of the two rows
# never meet. The shared nets have a track in each half, joined at the ends.
set index 0
foreach name {vss4 rep_sink4 sink_p4 sink_n4 rep_sink sink_p sink_n outp
    outn vss vbcm ncasc_drop enb nbias ibias ncasc} {
    dict set track c3:$name [expr {49.04 + $index * $pitch_track}]
    incr index
}

# List the over-body tracks of each row, from the gate side
set body_tracks {
    r1 {vdd ncasc fold_n rep_fold fold_p}
    r2 {pcasc pcasc_drop vdd pbias enb vss outn fold_n rep_fold fold_p outp shield vbcm}
    r5 {pbias pcasc vss tail rep_tail}
    r6 {vss tail rep_tail fold_n rep_fold fold_p}
    r7 {vss tail rep_tail fold_n rep_fold fold_p}
}

# Map nets to tracks where a row uses tracks of its own
set track_of {
    r3 {}
    r4 {vss vss4 sink_n sink_n4 sink_p sink_p4 rep_sink rep_sink4}
}

# Fix the generator's offsets
# With gate contacts on one side only, the strips end, the gate pads start
# and the ring closes at fixed distances from the ring edge on that side.
# The numbers are the strip end, the pad edge and the ring height less the
# finger width.
set offset {pfet {0.835 0.40 1.31} nfet {0.785 0.395 1.26}}

# List the rows
# Each row gives its gate side, where its strips land, the first and last
# device of the matched group, and its devices: name, type, finger width,
# length, fingers, drain, gate and source. A device on vss alone is a dummy.
set rows {
    r1 up body {xpb_diode xnc_feed} {
        xpb_diode pfet 10.8 1.5 2 pbias pbias vdd
        xtop_n0 pfet 18 1.5 2 fold_n pbias vdd
        xtop_p0 pfet 18 1.5 2 fold_p pbias vdd
        xtop_p1 pfet 18 1.5 2 fold_p pbias vdd
        xrep_top pfet 18 1.5 2 rep_fold pbias vdd
        xtop_n1 pfet 18 1.5 2 fold_n pbias vdd
        xtop_n2 pfet 18 1.5 2 fold_n pbias vdd
        xtop_p2 pfet 18 1.5 2 fold_p pbias vdd
        xnc_feed pfet 10.8 1.5 2 ncasc pbias vdd
    }
    r2 up body {xpc_diode0 xpc_diode1} {
        xen_p pfet 1 0.15 1 enb en vdd
        xpb_off pfet 1 0.15 1 pbias en vdd
        xpc_diode0 pfet 15 0.75 2 pcasc pcasc pcasc_drop
        xpcas_n0 pfet 15 0.75 2 outn pcasc fold_n
        xpcas_p0 pfet 15 0.75 2 outp pcasc fold_p
        xpcas_p1 pfet 15 0.75 2 outp pcasc fold_p
        xrep_pcas pfet 15 0.75 2 vbcm pcasc rep_fold
        xpcas_n1 pfet 15 0.75 2 outn pcasc fold_n
        xpcas_n2 pfet 15 0.75 2 outn pcasc fold_n
        xpcas_p2 pfet 15 0.75 2 outp pcasc fold_p
        xpc_diode1 pfet 15 0.75 2 pcasc pcasc pcasc_drop
        xpc_drop pfet 3.5 1 1 pcasc_drop pcasc vdd
        xpc_off pfet 1 0.15 1 pcasc en vdd
    }
    r3 up c3 {xnc_diode0 xnc_diode1} {
        xen_n nfet 1 0.15 1 enb en vss
        xnb_pass nfet 1 0.15 1 nbias en ibias
        xnb_off nfet 1 0.15 1 nbias enb vss
        xnc_diode0 nfet 4 1 1 ncasc ncasc ncasc_drop
        xncas_n0 nfet 4 1 1 outn ncasc sink_n
        xncas_p0 nfet 4 1 1 outp ncasc sink_p
        xncas_p1 nfet 4 1 1 outp ncasc sink_p
        xrep_ncas nfet 4 1 1 vbcm ncasc rep_sink
        xncas_n1 nfet 4 1 1 outn ncasc sink_n
        xncas_n2 nfet 4 1 1 outn ncasc sink_n
        xncas_p2 nfet 4 1 1 outp ncasc sink_p
        xnc_diode1 nfet 4 1 1 ncasc ncasc ncasc_drop
        xnc_drop nfet 1 2.5 1 ncasc_drop ncasc vss
        xnc_off nfet 1 0.15 1 ncasc enb vss
    }
    r4 down c3 {xdummy_sink0 xdummy_sink1} {
        xdummy_sink0 nfet 2.5 3 1 vss vss vss
        xsink_n0 nfet 2.5 3 1 sink_n cmfb vss
        xsink_p0 nfet 2.5 3 1 sink_p cmfb vss
        xsink_p1 nfet 2.5 3 1 sink_p cmfb vss
        xrep_sink nfet 2.5 3 1 rep_sink vbcm vss
        xsink_n1 nfet 2.5 3 1 sink_n cmfb vss
        xsink_n2 nfet 2.5 3 1 sink_n cmfb vss
        xsink_p2 nfet 2.5 3 1 sink_p cmfb vss
        xdummy_sink1 nfet 2.5 3 1 vss vss vss
    }
    r5 up body {xdummy_tail0 xdummy_tail1} {
        xdummy_tail0 nfet 10 1 1 vss vss vss
        xref nfet 10 1 1 ibias ibias vss
        xpb_feed nfet 10 1 1 pbias nbias vss
        xtail0 nfet 10 1 1 tail nbias vss
        xtail1 nfet 10 1 1 tail nbias vss
        xtail2 nfet 10 1 1 tail nbias vss
        xrep_tail nfet 10 1 1 rep_tail nbias vss
        xtail3 nfet 10 1 1 tail nbias vss
        xtail4 nfet 10 1 1 tail nbias vss
        xtail5 nfet 10 1 1 tail nbias vss
        xpc_feed nfet 10 1 1 pcasc nbias vss
        xdummy_tail1 nfet 10 1 1 vss vss vss
    }
    r6 down body {xdummy_in0 xdummy_in1} {
        xrep_inp nfet 12 0.75 1 rep_fold inp rep_tail
        xdummy_in0 nfet 12 0.75 1 vss vss vss
        xinp0 nfet 12 0.75 1 fold_n inp tail
        xinn0 nfet 12 0.75 1 fold_p inn tail
        xinn1 nfet 12 0.75 1 fold_p inn tail
        xinp1 nfet 12 0.75 1 fold_n inp tail
        xinp2 nfet 12 0.75 1 fold_n inp tail
        xinn2 nfet 12 0.75 1 fold_p inn tail
        xdummy_in1 nfet 12 0.75 1 vss vss vss
    }
    r7 up body {xdummy_in2 xdummy_in3} {
        xdummy_in2 nfet 12 0.75 1 vss vss vss
        xinn3 nfet 12 0.75 1 fold_p inn tail
        xinp3 nfet 12 0.75 1 fold_n inp tail
        xinp4 nfet 12 0.75 1 fold_n inp tail
        xinn4 nfet 12 0.75 1 fold_p inn tail
        xinn5 nfet 12 0.75 1 fold_p inn tail
        xinp5 nfet 12 0.75 1 fold_n inp tail
        xdummy_in3 nfet 12 0.75 1 vss vss vss
        xrep_inn nfet 12 0.75 1 rep_fold inn rep_tail
    }
}

# List the gate bars
# A bar joins the gate pads of its devices and the drain strips of any diode
# among them. A stub at the first pad of the device named climbs to the
# bar's track. Input pads have no bar and take a stub each.
set bars {
    c0 pbias xrep_top {xpb_diode xtop_n0 xtop_p0 xtop_p1 xrep_top xtop_n1 xtop_n2 xtop_p2 xnc_feed}
    c1 pcasc xrep_pcas {xpc_diode0 xpcas_n0 xpcas_p0 xpcas_p1 xrep_pcas xpcas_n1 xpcas_n2 xpcas_p2 xpc_diode1 xpc_drop}
    c1 en xen_p {xen_p xpb_off}
    c1 en xpc_off {xpc_off}
    c2 en xnb_pass {xen_n xnb_pass}
    c2 enb xnb_off {xnb_off}
    c2 ncasc xrep_ncas {xnc_diode0 xncas_n0 xncas_p0 xncas_p1 xrep_ncas xncas_n1 xncas_n2 xncas_p2 xnc_diode1 xnc_drop}
    c2 enb xnc_off {xnc_off}
    c4 cmfb xsink_p0 {xsink_n0 xsink_p0 xsink_p1}
    c4 vbcm xrep_sink {xrep_sink}
    c4 cmfb xsink_n2 {xsink_n1 xsink_n2 xsink_p2}
    c4 ibias xref {xref}
    c4 nbias xrep_tail {xpb_feed xtail0 xtail1 xtail2 xrep_tail xtail3 xtail4 xtail5 xpc_feed}
}

# List the gutter columns
# Each gives its side, its place counted out from the rows, its net and the
# tracks it joins. Columns of nets whose tracks never overlap in height share
# a place. The outputs have vss or their own half's fold net beside them.
set columns {
    -1 0 fold_n {r1:fold_n r2:fold_n r6:fold_n r7:fold_n}
    -1 1 outn {r2:outn c3:outn}
    -1 2 vss {r2:vss r2:shield c3:vss c3:vss4 r5:vss r6:vss r7:vss bottom:vss}
    -1 3 rep_fold {r1:rep_fold r2:rep_fold r6:rep_fold r7:rep_fold}
    -1 4 tail {r5:tail r6:tail r7:tail}
    -1 4 en {c1:en c2:en}
    -1 5 pbias {c0:pbias r2:pbias r5:pbias}
    -1 6 ncasc {r1:ncasc c2:ncasc c3:ncasc}
    -1 7 vdd {c0:vdd r1:vdd r2:vdd}
    1 0 fold_p {r1:fold_p r2:fold_p r6:fold_p r7:fold_p}
    1 1 outp {r2:outp c3:outp}
    1 2 vss {r2:vss r2:shield c3:vss c3:vss4 r5:vss r6:vss r7:vss bottom:vss}
    1 3 rep_tail {r5:rep_tail r6:rep_tail r7:rep_tail}
    1 3 nbias {c3:nbias c4:nbias}
    1 4 vbcm {r2:vbcm c3:vbcm c4:vbcm}
    1 5 pcasc {c1:pcasc r2:pcasc r5:pcasc}
    1 6 ibias {c3:ibias c4:ibias}
    1 7 enb {r2:enb c2:enb c3:enb}
}
set gutter 22.0

# Pair the tracks of the two halves
set pairs {
    r1:fold_n r1:fold_p r2:fold_n r2:fold_p r6:fold_n r6:fold_p r7:fold_n r7:fold_p
    r2:outn r2:outp c3:outn c3:outp c3:sink_n c3:sink_p c3:sink_n4 c3:sink_p4
    c6:inp c6:inn
}

set span [dict create]
set device [dict create]

puts "ota: placing devices"

# Place the rows
# Neighbours share one ring side, so every device but the last of a row
# leaves out its right-hand side contacts.
foreach {row side mode group devices} $rows {
    lassign $group first last
    set before 0.0
    set width 0.0
    set inside 0
    foreach {name type w l nf drain gate source} $devices {
        set ring_w [expr {$nf * ($l + 0.29) + 1.14}]
        if {$name eq $first} { set inside 1 }
        if {$inside} {
            set width [expr {$width + $ring_w}]
        } elseif {$width == 0.0} {
            set before [expr {$before + $ring_w}]
        }
        if {$name eq $last} { set inside 0 }
    }
    set x [expr {-$width / 2.0 - $before}]
    set edge [dict get $row_edge $row]
    set count [expr {[llength $devices] / 8}]
    set index 0
    foreach {name type w l nf drain gate source} $devices {
        incr index
        lassign [dict get $offset $type] strip_gap pad_gap extra
        set pitch [expr {$l + 0.29}]
        set ring_w [expr {$nf * $pitch + 1.14}]
        set ring_h [expr {$w + $extra}]
        if {$side eq "up"} {
            set top $edge
            set bottom [expr {$edge - $ring_h}]
            set strip_high [expr {$top - $strip_gap}]
            set strip_low [expr {$strip_high - $w}]
            set pad_high [expr {$top - $pad_gap}]
            set pad_low [expr {$pad_high - 0.23}]
            set contacts {topc 1 botc 0}
        } else {
            set bottom $edge
            set top [expr {$edge + $ring_h}]
            set strip_low [expr {$bottom + $strip_gap}]
            set strip_high [expr {$strip_low + $w}]
            set pad_low [expr {$bottom + $pad_gap}]
            set pad_high [expr {$pad_low + 0.23}]
            set contacts {topc 0 botc 1}
        }
        box [um $x] [um $bottom] [um $x] [um $bottom]
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 1 \
            {*}$contacts grc [expr {$index == $count}]
        set center [expr {$x + $ring_w / 2.0}]
        set half_pad [expr {max($l / 2.0 - 0.02, 0.145)}]
        set pads {}
        for {set finger 0} {$finger < $nf} {incr finger} {
            set pad_x [expr {$center + ($finger - ($nf - 1) / 2.0) * $pitch}]
            lappend pads [list [expr {$pad_x - $half_pad}] [expr {$pad_x + $half_pad}]]
        }
        set strips {}
        for {set finger 0} {$finger <= $nf} {incr finger} {
            lappend strips [expr {$center + ($finger - $nf / 2.0) * $pitch}] \
                [expr {$finger % 2 ? $source : $drain}]
        }
        set dummy [expr {$drain eq "vss" && $gate eq "vss" && $source eq "vss"}]
        dict set device $name [dict create row $row side $side mode $mode type $type \
            left $x right [expr {$x + $ring_w}] top $top bottom $bottom \
            strip_low $strip_low strip_high $strip_high pad_low $pad_low pad_high $pad_high \
            pads $pads strips $strips drain $drain gate $gate dummy $dummy]
        set x [expr {$x + $ring_w}]
    }
}
select clear

# Set the over-body track heights
# The first track lies 0.3 um inside the strip ends on the gate side, which
# every device of a row shares.
foreach {row names} $body_tracks {
    dict for {name info} $device {
        if {[dict get $info row] eq $row} break
    }
    set index 0
    foreach net $names {
        if {[dict get $info side] eq "up"} {
            set y [expr {[dict get $info strip_high] - 0.3 - $index * $pitch_track}]
        } else {
            set y [expr {[dict get $info strip_low] + 0.3 + $index * $pitch_track}]
        }
        dict set track $row:$net $y
        incr index
    }
}

# Find the track of a net for a device
proc track_key {info net} {
    global track_of
    set row [dict get $info row]
    set mode [dict get $info mode]
    if {$mode eq "body"} { return $row:$net }
    set map [dict get $track_of $row]
    if {[dict exists $map $net]} { set net [dict get $map $net] }
    return $mode:$net
}

puts "ota: wiring sources and drains"

# Land every strip on its track
# Diode drains go to the gate bar instead.
dict for {name info} $device {
    set diode [expr {[dict get $info drain] eq [dict get $info gate] && ![dict get $info dummy]}]
    foreach {x net} [dict get $info strips] {
        if {$diode && $net eq [dict get $info drain]} {
            if {[dict get $info side] eq "up"} {
                rect metal1 [expr {$x - 0.115}] [expr {[dict get $info strip_high] - 0.1}] \
                    [expr {$x + 0.115}] [expr {[dict get $info pad_low] + 0.1}]
            } else {
                rect metal1 [expr {$x - 0.115}] [expr {[dict get $info pad_high] - 0.1}] \
                    [expr {$x + 0.115}] [expr {[dict get $info strip_low] + 0.1}]
            }
            continue
        }
        set key [track_key $info $net]
        strip_to $x [dict get $info strip_low] [dict get $info strip_high] [track_y $key]
        reach $key $x
    }
}

puts "ota: wiring gates"

# Draw the gate bars and their stubs
foreach {channel net first members} $bars {
    set low 1e9
    set high -1e9
    foreach name $members {
        set info [dict get $device $name]
        foreach pad [dict get $info pads] {
            set low [expr {min($low, [lindex $pad 0])}]
            set high [expr {max($high, [lindex $pad 1])}]
        }
        if {[dict get $info drain] eq [dict get $info gate]} {
            foreach {x strip_net} [dict get $info strips] {
                if {$strip_net ne [dict get $info drain]} continue
                set low [expr {min($low, $x - 0.115)}]
                set high [expr {max($high, $x + 0.115)}]
            }
        }
    }
    set info [dict get $device $first]
    rect metal1 $low [dict get $info pad_low] $high [dict get $info pad_high]
    set x [expr {([lindex [dict get $info pads] 0 0] + [lindex [dict get $info pads] 0 1]) / 2.0}]
    set y [track_y $channel:$net]
    if {[dict get $info side] eq "up"} {
        rect metal1 [expr {$x - 0.115}] [expr {[dict get $info pad_high] - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {[dict get $info pad_low] + 0.1}]
    }
    via1 $x $y
    reach $channel:$net $x
}

# Give each input pad its own stub
# A device of r6 stands over one of r7, so their stubs are offset to either
# side of the pad centre and pass each other.
dict for {name info} $device {
    if {[dict get $info dummy] || [dict get $info gate] ni {inp inn}} continue
    lassign [lindex [dict get $info pads] 0] pad_left pad_right
    set y [track_y c6:[dict get $info gate]]
    if {[dict get $info side] eq "up"} {
        set x [expr {($pad_left + $pad_right) / 2.0 + 0.24}]
        rect metal1 [expr {$x - 0.115}] [expr {[dict get $info pad_high] - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    } else {
        set x [expr {($pad_left + $pad_right) / 2.0 - 0.24}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {[dict get $info pad_low] + 0.1}]
    }
    via1 $x $y
    reach c6:[dict get $info gate] $x
}

# Strap each dummy gate to its ring
dict for {name info} $device {
    if {![dict get $info dummy]} continue
    lassign [lindex [dict get $info pads] 0] pad_left pad_right
    if {[dict get $info side] eq "up"} {
        set ring [dict get $info top]
        rect metal1 $pad_left [dict get $info pad_low] $pad_right [expr {$ring + 0.145}]
    } else {
        set ring [dict get $info bottom]
        rect metal1 $pad_left [expr {$ring - 0.145}] $pad_right [dict get $info pad_high]
    }
    rect viali [expr {$pad_left + 0.05}] [expr {$ring - 0.085}] [expr {$pad_right - 0.05}] [expr {$ring + 0.085}]
}

puts "ota: tying rings"

# List the ring sides that shield an output strip
# Each names the device on the side's right and the vss tracks that the
# shield lands on. On these sides an outn or outp drain faces a bias strip
# (pcasc, vbcm or ncasc_drop) of the neighbour.
set shields {
    xpcas_n0 {r2:vss r2:shield}
    xrep_pcas {r2:vss r2:shield}
    xpcas_n1 {r2:vss r2:shield}
    xpc_diode1 {r2:vss r2:shield}
    xncas_n0 {c3:vss}
}
set shield_x {}
foreach {name keys} $shields {
    lappend shield_x [dict get $device $name left]
}

# Tie the rings of the over-body rows
# A tie is drawn on every ring side that the row's supply track crosses.
foreach row {r1 r2 r5 r6 r7} {
    set sides {}
    set previous {}
    dict for {name info} $device {
        if {[dict get $info row] ne $row} continue
        set low [dict get $info bottom]
        set high [dict get $info top]
        if {$previous eq {}} {
            lappend sides [dict get $info left] $low $high
        } else {
            lappend sides [dict get $info left] [expr {max($low, [dict get $previous bottom])}] \
                [expr {min($high, [dict get $previous top])}]
        }
        set previous $info
    }
    lappend sides [dict get $previous right] [dict get $previous bottom] [dict get $previous top]
    set supply [expr {[dict get $previous type] eq "pfet" ? "vdd" : "vss"}]
    set y [track_y $row:$supply]
    foreach {x low high} $sides {
        if {$y < $low + 0.45 || $y > $high - 0.45 || $x in $shield_x} continue
        rect viali [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.36}] [expr {$x + 0.115}] [expr {$y + 0.36}]
        via1 $x $y
        reach $row:$supply $x
    }
}

# Tie the outer ring sides of r3 and r4
foreach {first last key} {xen_n xnc_off c3:vss xdummy_sink0 xdummy_sink1 c3:vss4} {
    set y [track_y $key]
    foreach name [list $first $last] x_side {left right} {
        set info [dict get $device $name]
        set x [dict get $info $x_side]
        if {[dict get $info side] eq "up"} {
            set contact [expr {[dict get $info bottom] + 0.3}]
            rect viali [expr {$x - 0.085}] $contact [expr {$x + 0.085}] [expr {$contact + 0.6}]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$contact + 0.66}]
        } else {
            set contact [expr {[dict get $info top] - 0.3}]
            rect viali [expr {$x - 0.085}] [expr {$contact - 0.6}] [expr {$x + 0.085}] $contact
            rect metal1 [expr {$x - 0.115}] [expr {$contact - 0.66}] [expr {$x + 0.115}] [expr {$y + 0.16}]
        }
        via1 $x $y
        reach $key $x
    }
}

# Run the vss shields over their ring sides
foreach {name keys} $shields {
    set info [dict get $device $name]
    set x [dict get $info left]
    set low [dict get $info strip_low]
    foreach key $keys {
        set y [track_y $key]
        set low [expr {min($low, $y - 0.16)}]
        via1 $x $y
        reach $key $x
    }
    rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] [dict get $info strip_high]
}

# Join the halves of c3's shared nets
# The joins stand beyond the ends of r3, between the strips of r4's dummies.
foreach {upper lower x} {sink_n sink_n4 -17.2 sink_p sink_p4 17.2 rep_sink rep_sink4 18.4} {
    set y_upper [track_y c3:$upper]
    set y_lower [track_y c3:$lower]
    rect metal1 [expr {$x - 0.15}] [expr {$y_lower - 0.16}] [expr {$x + 0.15}] [expr {$y_upper + 0.16}]
    via1 $x $y_upper
    via1 $x $y_lower
    reach c3:$upper $x
    reach c3:$lower $x
}

puts "ota: gutter columns"

# Draw the gutter columns
foreach {side place net keys} $columns {
    set x [expr {$side * ($gutter + $place * $pitch_track)}]
    set low 1e9
    set high -1e9
    foreach key $keys {
        set y [track_y $key]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
        via1 $x $y
        reach $key $x
    }
    rect metal1 [expr {$x - 0.15}] [expr {$low - 0.16}] [expr {$x + 0.15}] [expr {$high + 0.16}]
}

# Widen the rails to the cell's width
set edge_x [expr {$gutter + 8 * $pitch_track}]
foreach key {bottom:vss c0:vdd} {
    reach $key [expr {-$edge_x + 0.3}]
    reach $key [expr {$edge_x - 0.3}]
}

# Give both tracks of a pair the same span
foreach {first second} $pairs {
    set reach_x 0.0
    foreach key [list $first $second] {
        foreach x [dict get $span $key] { set reach_x [expr {max($reach_x, abs($x))}] }
    }
    dict set span $first [list [expr {-$reach_x}] $reach_x]
    dict set span $second [list [expr {-$reach_x}] $reach_x]
}

# Draw the met2 tracks
dict for {key ends} $span {
    lassign $ends low high
    set y [track_y $key]
    set half [expr {$key in {bottom:vss c0:vdd} ? 0.4 : 0.2}]
    rect metal2 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
}

# Cover the PMOS rows with one n-well
rect nwell -21.505 67.935 21.505 105.985

puts "ota: output capacitors"

# Place the output capacitors above the rows
# The units are 38.5 um square, above the generator's 30 um limit, so the
# limit is raised to match the schematic. No device layer or met1 may lie
# under a MIM, so the pair stands above the vdd rail, outn's unit on the
# left and outp's on the right. outn's unit is flipped so that both
# bottom-plate strips face outward, away from the feeds. A generated unit
# is 40.36 um by 38.9 um about its origin, with its strip 19.92 um right of it.
set mim_bottom 109.8
set mim_center 20.8
set mim_half 20.18
set strip_offset 19.92
foreach name {xload_p xload_n} side {1 -1} {
    set x [expr {$side * $mim_center - $mim_half}]
    box [um $x] [um $mim_bottom] [um $x] [um $mim_bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 38.5 l 38.5 wmax 40 lmax 40
}
select cell xload_n
sideways
select clear

# Lift a gutter column above the vdd rail
# The column runs up from its top track, and the vias step sideways one
# level at a time. The met3 pads stay more than 1.34 um below the MIMs.
set lift_y 108.4
proc lift {side place from step} {
    global gutter pitch_track lift_y
    set x [expr {$side * ($gutter + $place * $pitch_track)}]
    set y $lift_y
    rect metal1 [expr {$x - 0.15}] [expr {[track_y $from] - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 $x [expr {$y - 0.2}] [expr {$x + $step}] [expr {$y + 0.2}]
    via2 [expr {$x + $step}] $y
    rect metal3 [expr {$x + $step}] [expr {$y - 0.2}] [expr {$x + 2 * $step}] [expr {$y + 0.2}]
    via3 [expr {$x + 2 * $step}] $y
    return [expr {$x + 2 * $step}]
}

# Feed each top plate and tie each bottom plate
# Each output column climbs between its own fold column and the vss column,
# which climbs beside it as its shield. The output steps inward and enters
# its top plate from below, and vss steps outward to the plate strip.
set feed_x [dict create]
foreach side {-1 1} net {outn outp} {
    set x [lift $side 1 r2:$net [expr {-$side * 0.6}]]
    rect metal4 [expr {$x - 0.2}] [expr {$lift_y - 0.2}] [expr {$x + 0.2}] [expr {$mim_bottom + 0.8}]
    dict set feed_x $net $x
    set x [lift $side 2 r2:vss [expr {$side * 0.6}]]
    set strip_x [expr {$side * ($mim_center + $strip_offset)}]
    rect metal4 [expr {$x - $side * 0.2}] [expr {$lift_y - 0.4}] [expr {$strip_x + $side * 0.24}] [expr {$lift_y + 0.4}]
    rect metal4 [expr {$strip_x - 0.24}] [expr {$lift_y - 0.4}] [expr {$strip_x + 0.24}] [expr {$mim_bottom + 0.7}]
}

puts "ota: labels"

# Label the ports in the schematic's order
proc pin {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}
proc track_end {key end} {
    global span
    lassign [dict get $span $key] low high
    return [expr {$end eq "low" ? $low - 0.22 : $high + 0.22}]
}
pin inp metal2 [track_end c6:inp low] [track_y c6:inp] 1
pin inn metal2 [track_end c6:inn high] [track_y c6:inn] 2
pin outp metal4 [dict get $feed_x outp] [expr {$lift_y + 0.6}] 3
pin outn metal4 [dict get $feed_x outn] [expr {$lift_y + 0.6}] 4
pin cmfb metal2 [track_end c4:cmfb high] [track_y c4:cmfb] 5
pin vbcm metal2 [track_end c4:vbcm high] [track_y c4:vbcm] 6
pin ibias metal2 [track_end c4:ibias high] [track_y c4:ibias] 7
pin en metal2 [track_end c1:en low] [track_y c1:en] 8
pin vdd metal2 [track_end c0:vdd low] [track_y c0:vdd] 9
pin vss metal2 [track_end bottom:vss low] [track_y bottom:vss] 10

# Label the inner nets, once each
foreach {net key end} {
    tail r5:tail low rep_tail r5:rep_tail high fold_n r2:fold_n low fold_p r2:fold_p high
    rep_fold r2:rep_fold low sink_n c3:sink_n low sink_p c3:sink_p high
    rep_sink c3:rep_sink high nbias c4:nbias high pbias c0:pbias low
    pcasc c1:pcasc high pcasc_drop r2:pcasc_drop low ncasc c2:ncasc low
    ncasc_drop c3:ncasc_drop low enb c2:enb high
} {
    box [um [track_end $key $end]] [um [track_y $key]] [um [track_end $key $end]] [um [track_y $key]]
    label $net FreeSans 0.1um 0 0 0 c metal2
}

select top cell
puts "ota: [box values]"
writeall force
puts "ota: written"
quit -noprompt
