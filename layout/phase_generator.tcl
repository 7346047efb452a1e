# Phase generator layout

# Draw in an empty folder
# Generated device cells are named by a hash of their parameters, and Magic
# reads a cell of that name from the folder when there is one. Each device is
# therefore generated where no such file exists and renamed after its instance.
file mkdir phase_generator.draw
cd phase_generator.draw
load phase_generator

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

# land a met3 line on a met2 track
proc via2 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# drop a met4 line to met3
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# tie a guard ring side to met1
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# place a generated cell under a name of this cell's own
proc generate {device name args} {
    magic::gencell sky130::$device $name {*}$args
    cellname rename [instance list celldef $name] phase_generator_$name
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

# Set the floor plan
# Rows of devices alternate with routing channels, from the clock input at the
# bottom to the outputs at the top. Every device has its gate below and its
# drain and source lines above, so a channel takes the lines of the row under
# it on its lower levels and the gates of the row over it on its upper levels,
# and met1 from the two rows never meets. Met3 columns join a net's tracks in
# different channels or regions.
# The five complementary pairs stand side by side in slices of 15.44 um, each
# mirrored about its own centre line. The outputs leave on the top edge in the
# order of the switch row: p1e p1eb p1 p1b p2 p2b p1x p1xb p2x p2xb, then p2e.
# clk, en and range enter on the bottom edge. The ramp capacitors stand in gaps of
# the second front-end row, and the phase2_b load and the hold_x pulse ramp in
# the first, all far from the output edge.
set stack {cF0 f1 cF1 f2 c0 r1 c1 r2 c2 r3 c3}
set slice_pitch 15.44
set level_pitch 0.7

# List the pairs, each with its nets, pass-gate side and sizes
# The pass-gate half (a) gives out_a, the inverter half (b) out_b.
set pairs {
    e {in phase1_buf split_a phase1_pass split_b phase1_c pre_a pre_p1e pre_b pre_p1eb
       out_a p1e out_b p1eb side -1 pre_a_size {0.5 1.2} pre_b_size {0.5 1.2} drive {2 6.5}}
    1 {in late1 split_a late1_pass split_b late1_b pre_a pre_p1 pre_b pre_p1b
       out_a p1 out_b p1b side -1 pre_a_size {0.5 1.2} pre_b_size {0.5 1.2} drive {3 9}}
    2 {in drive2_b split_a drive2_pass split_b drive2 pre_a pre_p2b pre_b pre_p2
       out_a p2b out_b p2 side 1 pre_a_size {0.6 1.45} pre_b_size {0.5 1.2} drive {2.5 7.5}}
    1x {in late1x split_a late1x_pass split_b late1x_b pre_a pre_p1x pre_b pre_p1xb
        out_a p1x out_b p1xb side -1 pre_a_size {0.54 1.3} pre_b_size {0.5 1.26} drive {2.5 7.5}}
    2x {in drive2x_b split_a drive2x_pass split_b drive2x pre_a pre_p2xb pre_b pre_p2x
        out_a p2xb out_b p2x side 1 pre_a_size {0.6 1.45} pre_b_size {0.5 1.2} drive {2.5 7.5}}
}

# List a half's devices
# Each gives the row, role, type, distance of its centre from the slice's
# centre line, width, inner line, outer line and gate. OWN and OTHER name
# the nets of this half and of the mirrored half.
set half_devices {
    a {r1 pass nfet 0.79 1 OWN_SPLIT IN vdd r1 pass pfet 5.35 2.4 OWN_SPLIT IN vss}
    b {r1 inv nfet 0.79 1 OWN_SPLIT vss IN r1 inv pfet 5.35 2.4 OWN_SPLIT vdd IN}
    both {
        r2 latch nfet 0.79 0.42 OWN_SPLIT vss OTHER_SPLIT
        r2 pre nfet 2.37 PRE_N OWN_PRE vss OWN_SPLIT
        r2 latch pfet 5.35 1 OWN_SPLIT vdd OTHER_SPLIT
        r2 pre pfet 6.93 PRE_P OWN_PRE vdd OWN_SPLIT
        r3 cancel nfet 0.79 DRIVE_N OWN_OUT OWN_OUT OTHER_PRE
        r3 drive nfet 2.37 DRIVE_N OWN_OUT vss OWN_PRE
        r3 drive pfet 5.35 DRIVE_P OWN_OUT vdd OWN_PRE
        r3 cancel pfet 6.93 DRIVE_P OWN_OUT OWN_OUT OTHER_PRE
    }
}

# List the front-end rows from the left
# Each entry gives the name, type, width, length, left line, gate and right
# line; "at X" puts the next ring's left side at X. Same-type neighbours
# share a ring side, and a change of type leaves 1.4 um for the n-well.
set front_rows {
    f1 {
        at 0.71
        mn_phase1_p2 nfet 0.42 0.15 vss p2 phase1
        mn_phase1_clk nfet 1 0.15 phase1 clk_b phase1_stack
        mn_phase1_en nfet 1 0.15 phase1_stack en vss
        mp_phase1_snap pfet 1 0.15 phase1 phase1_b phase1_pull
        mp_phase1_p2 pfet 0.42 2 phase1_pull p2 phase1
        mp_phase1_clk pfet 1 0.15 phase1_pull clk_b vdd
        mp_phase1_en pfet 0.42 0.15 vdd en phase1_pull
        mn_phase2_p1b nfet 0.42 3 vss p1b phase2_stack2
        mn_phase2_en nfet 1 0.15 phase2_stack2 en phase2_stack1
        mn_phase2_clk nfet 1 0.15 phase2_stack1 clk_b phase2_b
        mp_phase2_clk pfet 1.2 0.15 phase2_b clk_b vdd
        mp_phase2_en pfet 0.42 0.15 vdd en phase2_b
        mp_phase2_p1b pfet 0.42 0.15 phase2_b p1b vdd
        mp_phase2_load pfet 8.5 8.5 vdd phase2_b vdd
        mp_ramp_cap pfet 4 4 vdd ramp vdd
        mp_ramp_b pfet 1 0.15 ramp_b ramp vdd
        mp_ramp_snap pfet 0.42 0.15 ramp ramp_b ramp_pull
        mp_ramp_pull pfet 0.42 0.15 ramp_pull delay1 vdd
        mp_done pfet 2.4 0.15 vdd ramp_b done
        mp_range_b pfet 1 0.15 range_b range vdd
        at 55.39
        mn_range_b nfet 0.42 0.15 vss range range_b
        mn_done nfet 1 0.15 done ramp_b vss
        mn_ramp_b nfet 0.42 0.15 ramp_b ramp vss
        mn_ramp nfet 0.42 0.15 vss delay1 ramp
        at 61.71
        mn_clk_b nfet 0.42 0.15 vss clk clk_b
        mp_clk_b pfet 1 0.15 clk_b clk vdd
        mp_ramp pfet 0.42 10 ramp_pull vss ramp
    }
    f2 {
        at 2.21
        mn_phase1_b nfet 1.6 0.15 vss phase1 phase1_b
        mn_phase1_buf nfet 1 0.15 vss phase1_b phase1_buf
        mp_phase1_buf pfet 2.4 0.15 phase1_buf phase1_b vdd
        mp_phase1_b pfet 3.84 0.15 phase1_b phase1 vdd
        at 17.71
        mn_delay1 nfet 1.5 0.15 vss phase1_buf delay1
        mn_late1 nfet 0.7 0.15 vss delay1 late1
        mp_late1 pfet 1.68 0.15 late1 delay1 vdd
        mp_delay1 pfet 0.42 0.5 vdd phase1_buf delay1
        at 33.21
        mn_phase2 nfet 0.42 0.15 phase2 phase2_b vss
        mn_drive2_b nfet 1 0.15 vss phase2 drive2_b
        mp_drive2_b pfet 2.4 0.15 drive2_b phase2 vdd
        mp_phase2 pfet 1 0.15 vdd phase2_b phase2
        at 42.4
        mn_late1x_done nfet 1.4 0.15 vss done late1x_nstack
        mn_late1x_range nfet 1.4 0.15 late1x_nstack range_b late1x
        mn_late1x_delay nfet 0.7 0.15 late1x delay1 vss
        mp_late1x_range pfet 3.84 0.15 late1x range_b late1x_stack
        mp_late1x_done pfet 3.84 0.15 late1x_stack done late1x
        mp_late1x_delay pfet 3.84 0.15 late1x_stack delay1 vdd
        at 54.7
        mn_range_on nfet 0.42 0.15 vss range_b range_on
        mn_drive2x_range nfet 1.4 0.15 vss range_on drive2x_stack
        mn_drive2x_b nfet 1.4 0.15 drive2x_stack phase2 drive2x_b
        mp_drive2x_b pfet 2.4 0.15 drive2x_b phase2 vdd
        mp_drive2x_range pfet 2.4 0.15 vdd range_on drive2x_b
        mp_range_on pfet 1 0.15 range_on range_b vdd
        at 67.0
        mn_strobe_clk nfet 1 0.15 vss clk p2e
        mn_strobe_p2b nfet 1 0.15 p2e p2b vss
        mp_strobe_p2b pfet 4 0.15 p2e p2b strobe_mid
        mp_strobe_clk pfet 4 0.15 strobe_mid clk vdd
    }
}

# Gather the nets of the pairs
foreach role {in split_a split_b pre_a pre_b out_a out_b} { set all($role) {} }
dict for {tag pair} $pairs {
    foreach role [array names all] { lappend all($role) [dict get $pair $role] }
}

# List the levels of each channel from the bottom
# A level is s (lines of the row below) or g (gates of the row above) and
# holds one net or several whose tracks never overlap.
set channels [dict create \
    cF0 {{g {p2 ramp_b}} {g {en range}} {g clk_b} {g {phase1_b p1b phase2_b clk ramp}} {g delay1} {g vss}} \
    cF1 {{s vss} {s vdd} {s {phase1 phase2_stack2 phase2_b clk_b done}}
         {s {phase1_stack phase1_pull phase2_stack1 ramp}} {s ramp_pull} {s ramp_b} {s range_b}
         {g {phase1 phase2 clk}} {g {phase1_b phase2_b done}} {g {phase1_buf range_b}} {g {delay1 range_on}}
         {g p2b} {g vss}} \
    c0 [list {s vss} {s vdd} [list s $all(in)] {s {phase1_b delay1 phase2 p2e}} \
         {s {range_on strobe_mid}} {s {late1x_stack late1x_nstack drive2x_stack}} [list g $all(in)] {g vss} {g vdd}] \
    c1 [list {s vss} {s vdd} [list s $all(in)] [list s [concat $all(split_a) $all(split_b)]] \
         [list g $all(split_a)] {g vss} [list g $all(split_b)]] \
    c2 [list {s vss} {s vdd} [list s [concat $all(split_a) $all(split_b)]] \
         [list s [concat $all(pre_a) $all(pre_b)]] [list g $all(pre_a)] {g vss} [list g $all(pre_b)]] \
    c3 [list {s vss} {s vdd} [list s [concat $all(out_a) $all(out_b)]]]]

# List the columns of the front end
# Each gives the net, x and the channel regions that it joins.
set columns {
    phase1 10.6 {cF1:s cF1:g}
    phase1_b 6.0 {c0:s cF1:g cF0:g}
    phase1_buf 7.72 {cF1:g c0:s}
    delay1 19.9 {c0:s cF1:g}
    delay1 47.5 {cF1:g cF0:g}
    phase2_b 31.0 {cF1:s cF1:g cF0:g}
    phase2 33.5 {c0:s cF1:g}
    range_b 53.9 {cF1:s cF1:g}
    ramp_b 49.0 {cF1:s cF0:g}
    done 51.0 {cF1:s cF1:g}
    ramp 58.0 {cF1:s cF0:g}
    range_on 60.14 {c0:s cF1:g}
    clk_b 61.3 {cF1:s cF0:g}
    clk 64.0 {cF0:g cF1:g}
    p1b 24.76 {c3:s cF0:g}
    p2 37.0 {c3:s cF0:g}
    p2b 40.2 {c3:s cF1:g}
}

# List the matching stubs
# p1 gets a spine as long as the feedback spine of p1b, and p2b's runs on as
# far down as p2's, so the lines of each pair carry equal wiring. Each stub
# gives the net, x, the track it leaves and the track whose height it ends at.
set stubs {
    p1 21.56 c3:s:p1 cF0:g:p1b
    p2b 40.2 c3:s:p2b cF0:g:p2
}

# List the ring ties of the front end, by ring side and net
set front_ties {
    f1 {2.29 vss 8.43 vdd 20.85 vss 26.99 vdd 45.51 vdd 56.97 vss 61.71 vss 66.27 vdd}
    f2 {3.79 vss 8.35 vdd 19.29 vss 23.85 vdd 34.79 vss 39.35 vdd 43.98 vss 51.7 vdd
        56.28 vss 64.0 vdd 68.58 vss 73.14 vdd}
}

# Fix the generator's offsets
# A device with guard 1 and its gate contact below is placed by the lower
# left corner of its ring centre lines. Its lines start above that corner at
# up, its gate pad at pad, and its ring is the width plus top high.
set offset {
    nfet {up 0.785 pad 0.395 top 1.26}
    pfet {up 0.835 pad 0.40 top 1.31}
}

set device [dict create]
set ties {}

# add a device by its centre
proc add_device {name row type width length center left gate right} {
    global device
    set ring [expr {$length + 1.43}]
    dict set device $name [dict create row $row type $type width $width length $length \
        center $center left_edge [expr {$center - $ring / 2}] right_edge [expr {$center + $ring / 2}] \
        lines [list $left $gate $right]]
}

# Expand the front-end rows
foreach {row entries} $front_rows {
    set x 0
    set last {}
    set index 0
    while {$index < [llength $entries]} {
        if {[lindex $entries $index] eq "at"} {
            set x [lindex $entries [expr {$index + 1}]]
            set last {}
            incr index 2
            continue
        }
        lassign [lrange $entries $index [expr {$index + 6}]] name type width length left gate right
        if {$last ne {} && $type ne $last} { set x [expr {$x + 1.4}] }
        set last $type
        set ring [expr {$length + 1.43}]
        add_device $name $row $type $width $length [expr {$x + $ring / 2}] $left $gate $right
        set x [expr {$x + $ring}]
        incr index 7
    }
}
foreach {row list} $front_ties {
    foreach {x net} $list { lappend ties $row $x $net }
}

# Expand the slices
set spines {}
set index 0
dict for {tag pair} $pairs {
    set center [expr {$slice_pitch * ($index + 0.5)}]
    set side_a [dict get $pair side]
    lappend columns [dict get $pair in] $center {c0:s c0:g c1:s}
    lappend ties r1 $center vss r2 $center vss r3 $center vss
    foreach half {a b} side [list $side_a [expr {-$side_a}]] other {b a} {
        set map [list IN [dict get $pair in] \
            OWN_SPLIT [dict get $pair split_$half] OTHER_SPLIT [dict get $pair split_$other] \
            OWN_PRE [dict get $pair pre_$half] OTHER_PRE [dict get $pair pre_$other] \
            OWN_OUT [dict get $pair out_$half] \
            PRE_N [lindex [dict get $pair pre_${half}_size] 0] \
            PRE_P [lindex [dict get $pair pre_${half}_size] 1] \
            DRIVE_N [lindex [dict get $pair drive] 0] DRIVE_P [lindex [dict get $pair drive] 1]]
        foreach {row role type distance width inner outer gate} \
            [string map $map [concat [dict get $half_devices $half] [dict get $half_devices both]]] {
            set lines [expr {$side < 0 ? [list $outer $inner] : [list $inner $outer]}]
            set name m[string index $type 0]_${role}_${half}_$tag
            add_device $name $row $type $width 0.15 [expr {$center + $side * $distance}] \
                [lindex $lines 0] $gate [lindex $lines 1]
        }
        lappend columns [dict get $pair split_$half] [expr {$center + $side * 3.86}] {c1:s c1:g c2:s}
        lappend columns [dict get $pair pre_$half] [expr {$center + $side * 2.6}] {c2:s c2:g}
        lappend spines [dict get $pair out_$half] [expr {$center + $side * 1.6}] $side
        lappend ties r1 [expr {$center + $side * 6.14}] vdd
    }
    incr index
}
for {set k 0} {$k <= $index} {incr k} {
    lappend ties r2 [expr {$k * $slice_pitch}] vdd r3 [expr {$k * $slice_pitch}] vdd
}
set right_end [expr {$index * $slice_pitch}]

# Stack the rows and channels
# A channel's levels lie 0.7 um apart, and a row starts where the channel
# below it ends.
set y 0.6
set level_y [dict create]
foreach part $stack {
    if {[dict exists $channels $part]} {
        set level 0
        foreach entry [dict get $channels $part] {
            lassign $entry region nets
            foreach net $nets {
                if {[dict exists $level_y $part:$region:$net]} { error "phase_generator: $net twice in $part:$region" }
                dict set level_y $part:$region:$net [expr {$y + 0.45 + $level * $level_pitch}]
                dict set level_index $part:$region:$net $level
            }
            incr level
        }
        set y [expr {$y + 0.9 + ($level - 1) * $level_pitch}]
    } else {
        dict set row_base $part $y
        set top $y
        dict for {name info} $device {
            if {[dict get $info row] ne $part} continue
            set ring_top [expr {$y + [dict get $info width] + [dict get $offset [dict get $info type] top]}]
            dict set device $name ring_top $ring_top
            set top [expr {max($top, $ring_top)}]
        }
        set y [expr {$top + 0.3}]
    }
}
proc track_y {key} {
    global level_y
    if {![dict exists $level_y $key]} { error "phase_generator: no level for $key" }
    return [dict get $level_y $key]
}
proc channel_of {row side} {
    global stack
    set index [lsearch -exact $stack $row]
    return [lindex $stack [expr {$side eq "below" ? $index - 1 : $index + 1}]]
}

set span [dict create]

puts "phase_generator: placing [dict size $device] devices"

# Place and wire the devices
# A device whose right ring side is shared with a device of its type leaves
# that side's contacts to its neighbour.
dict for {name info} $device {
    dict with info {}
    set base [dict get $row_base $row]
    set shared 0
    dict for {other other_info} $device {
        if {[dict get $other_info row] eq $row && [dict get $other_info type] eq $type
            && abs([dict get $other_info left_edge] - $right_edge) < 0.001} { set shared 1 }
    }
    box [um $left_edge] [um $base] [um $left_edge] [um $base]
    generate sky130_fd_pr__${type}_01v8 $name w $width l $length nf 1 guard 1 topc 0 botc 1 \
        grc [expr {!$shared}]

    # raise the drain and source lines to the channel above
    set strip_top [expr {$base + [dict get $offset $type up] + $width}]
    set channel [channel_of $row above]
    foreach side {-1 1} net [list [lindex $lines 0] [lindex $lines 2]] {
        set x [expr {$center + $side * ($length + 0.29) / 2}]
        set y [track_y $channel:s:$net]
        rect metal1 [expr {$x - 0.115}] [expr {$strip_top - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.16}]
        via1 $x $y
        reach $channel:s:$net $x
    }

    # drop the gate to the channel below
    set pad [expr {$base + [dict get $offset $type pad]}]
    set channel [channel_of $row below]
    set net [lindex $lines 1]
    set y [track_y $channel:g:$net]
    rect metal1 [expr {$center - 0.115}] [expr {$y - 0.16}] [expr {$center + 0.115}] [expr {$pad + 0.1}]
    via1 $center $y
    reach $channel:g:$net $center
}

# Tie the rings
# Each tie sits on a ring side just below the lower of the two ring tops
# there and rises to its supply track in the channel above.
foreach {row x net} $ties {
    set top 1e9
    dict for {name info} $device {
        if {[dict get $info row] ne $row} continue
        if {abs([dict get $info left_edge] - $x) < 0.001 || abs([dict get $info right_edge] - $x) < 0.001} {
            set top [expr {min($top, [dict get $info ring_top])}]
        }
    }
    if {$top == 1e9} { error "phase_generator: no ring side at $x in $row" }
    set key [channel_of $row above]:s:$net
    set y [track_y $key]
    mcon $x [expr {$top - 0.45}]
    rect metal1 [expr {$x - 0.13}] [expr {$top - 0.61}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
    reach $key $x
}

puts "phase_generator: columns"

# Draw the columns
foreach {net x keys} $columns {
    set low 1e9
    set high -1e9
    foreach key $keys {
        set y [track_y $key:$net]
        via2 $x $y
        reach $key:$net $x
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# Draw the matching stubs
foreach {net x key end} $stubs {
    set y [track_y $key]
    via2 $x $y
    reach $key $x
    rect metal3 [expr {$x - 0.2}] [expr {[track_y $end] - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

puts "phase_generator: capacitors"

# Place a MIM capacitor by the lower left corner of its met3 plate
# A generated unit has its bottom-plate strip on the right, and a flipped
# one on the left. The met3 plate is the width plus 1.86 um across, and the
# MIM starts 0.2 um in from the plain side.
proc capacitor {name width x y flip} {
    box [um $x] [um $y] [um $x] [um $y]
    generate sky130_fd_pr__cap_mim_m3_1 $name w $width l $width
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# Place the line capacitors above the outputs
# Both units of a pair turn their strips outward, so each output line has its
# partner on one side and a vss strip on the other. The spine of each output
# climbs from its track to the top plate and on to the top edge. Magic keeps
# other met3 1.34 um from a MIM, so the spine changes to met4 well below it.
set out_y [track_y c3:s:[lindex $all(out_a) 0]]
set cap_y [expr {$out_y + 2.0}]
set top_edge [expr {$cap_y + 4.4 + 0.5}]
set pins [dict create]
foreach {net x side} $spines {
    set plate [expr {$side > 0 ? $x - 0.8 : $x + 0.8 - 5.86}]
    capacitor cap_$net 4 $plate $cap_y [expr {$side < 0}]
    via2 $x $out_y
    reach c3:s:$net $x
    rect metal3 [expr {$x - 0.2}] [expr {$out_y - 0.2}] [expr {$x + 0.2}] [expr {$out_y + 0.8}]
    via3 $x [expr {$out_y + 0.6}]
    rect metal4 [expr {$x - 0.2}] [expr {$out_y + 0.4}] [expr {$x + 0.2}] $top_edge
    dict set pins $net [list metal4 $x [expr {$top_edge - 0.2}]]

    # extend the bottom plate down to vss under its strip
    set strip [expr {$x + $side * 4.8}]
    set vss_y [track_y c3:s:vss]
    rect metal3 [expr {$strip - 0.2}] [expr {$vss_y - 0.2}] [expr {$strip + 0.2}] [expr {$cap_y + 0.1}]
    via2 $strip $vss_y
    reach c3:s:vss $strip
}

# Place the ramp capacitors in the gaps of the second front-end row
# Each top plate reaches its column on met4, and each bottom plate drops to
# the vss track on top of the channel below.
set base [dict get $row_base f2]
set vss_y [track_y cF1:g:vss]
foreach {name net width x column rise} {cap_phase1 phase1 4.2 11.95 10.6 2.3 cap_delay1 delay1 4 26.3 19.9 2.45} {
    capacitor $name $width $x $base 0
    set y [expr {$base + $rise}]
    via3 $column $y
    rect metal3 [expr {$column - 0.2}] [track_y cF1:g:$net] [expr {$column + 0.2}] $y
    rect metal4 $column [expr {$y - 0.2}] [expr {$x + 1.0}] [expr {$y + 0.2}]
    set strip [expr {$x + $width + 1.6}]
    rect metal3 [expr {$strip - 0.2}] [expr {$vss_y - 0.2}] [expr {$strip + 0.2}] [expr {$base + 0.1}]
    via2 $strip $vss_y
    reach cF1:g:vss $strip
}

# Bring the inputs to the bottom edge and p2e to the top edge
foreach {net x key} {clk 64.0 cF0:g:clk en 16.0 cF0:g:en range 54.7 cF0:g:range} {
    set y [track_y $key]
    via2 $x $y
    reach $key $x
    rect metal3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$y + 0.2}]
    dict set pins $net [list metal3 $x 0.2]
}
set x 78.0
set y [track_y c0:s:p2e]
via2 $x $y
reach c0:s:p2e $x
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $top_edge
dict set pins p2e [list metal3 $x [expr {$top_edge - 0.2}]]

# Draw the edge lines
# A vss and a vdd line on each side join every supply track.
set edge {vss {-1.0 78.7} vdd {-1.7 79.4}}
dict for {net xs} $edge {
    foreach x $xs {
        set low 1e9
        set high -1e9
        dict for {key y} $level_y {
            if {[lindex [split $key :] 2] ne $net} continue
            via1 $x $y
            reach $key $x
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        rect metal1 [expr {$x - 0.13}] [expr {$low - 0.16}] [expr {$x + 0.13}] [expr {$high + 0.16}]
    }
}
dict set pins vdd [list metal1 -1.7 [expr {[track_y c3:s:vdd] - 0.35}]]
dict set pins vss [list metal1 -1.0 [expr {[track_y c3:s:vss] - 0.35}]]

# Draw the met2 tracks
# Tracks that share a level must leave met2 spacing between them.
set drawn [dict create]
dict for {key ends} $span {
    lassign $ends low high
    set low [expr {$low - 0.3}]
    set high [expr {$high + 0.3}]
    lassign [split $key :] channel region net
    set level $channel:[dict get $level_index $key]
    if {[dict exists $drawn $level]} {
        foreach {other other_low other_high} [dict get $drawn $level] {
            if {$low < $other_high + 0.3 && $high > $other_low - 0.3} {
                error "phase_generator: $key meets $other on one level"
            }
        }
    }
    dict lappend drawn $level $key $low $high
    set y [track_y $key]
    rect metal2 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
}

# Label the ports in the schematic's order
set index 1
foreach net {clk en range p1 p1b p1x p1xb p1e p1eb p2 p2b p2x p2xb p2e vdd vss} {
    lassign [dict get $pins $net] layer x y
    box [um $x] [um $y] [um $x] [um $y]
    label $net FreeSans 0.1um 0 0 0 c $layer
    port make $index
    incr index
}

# Label the inner nets on their first track, clear of its vias
set labelled [dict keys $pins]
dict for {key ends} $span {
    set net [lindex [split $key :] 2]
    if {$net in $labelled} continue
    lappend labelled $net
    set x [expr {[lindex $ends 0] - 0.22}]
    set y [track_y $key]
    box [um $x] [um $y] [um $x] [um $y]
    label $net FreeSans 0.1um 0 0 0 c metal2
}

select top cell
puts "phase_generator: [box values]"
cd ..
writeall force
