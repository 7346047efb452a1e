# Excitation driver layout

# Draw in an empty folder
# The generators name a cell by a short hash of its parameters, and Magic reads
# a cell of that name from the folder when there is one, whatever drew it. Each
# device is therefore generated where no such file exists and renamed after its
# instance here.
file mkdir excitation_driver.draw
cd excitation_driver.draw
load excitation_driver

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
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

# drop a met4 line to a met2 track
# The met3 pad is drawn taller than the vias for the minimum met3 area.
proc stack {x y} {
    via3 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
}

# tie a guard ring side to met1
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# place a generated device under a name of this cell's own
proc generate {device name args} {
    magic::gencell sky130::$device $name {*}$args
    cellname rename [instance list celldef $name] excitation_driver_$name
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
# The logic stands in two rows of aligned columns, PMOS below (gates up) and
# NMOS above (gates down), so that both devices of a gate share one gate line.
# Each logic output rises on a met3 spine beside its column from the PMOS
# drain in channel a to the NMOS drain in channel n, with a via on each of its
# tracks on the way. The switch row (gates down) sits above, with its gate
# tracks in channel c and its source and drain tracks in channel b. The loads
# stand in a row at the bottom and the bootstrap and pump capacitors in a row
# at the top, clear of every device. Keys of a channel at one height have
# spans that never meet.
# Every logic track of channel l lies between two vss shields, and vss lines
# run between the spines, because any two logic nets that run side by side
# for a few um couple each other past the rails at their edges.
set track {
    a:inb 0.0 a:down 0.0 a:up_seen 0.0 a:down_delay 0.0 a:up_delay 0.0 a:down_seen 0.0
    a:up 0.0 a:upb 0.0 a:lift 0.0 a:down_mid 0.7 a:up_mid 0.7 a:vdd 1.4
    l:in 4.8 l:up_seen 4.8 l:down_delay 4.8 l1:vss 5.5 l:down 6.2 l:up 6.2 l2:vss 6.9
    l:up_delay 7.6 l:down_seen 7.6 l3:vss 8.3 l:inb 9.0 l4:vss 9.7
    n:vss 12.5 n:inb 13.2 n:down 13.2 n:up_seen 13.2 n:down_delay 13.2 n:up_delay 13.2
    n:down_seen 13.2 n:up 13.2 n:upb 13.2
    c:down 13.9 c:up 14.6 c:vdd 15.3 c:gate 16.0 c:pump_b 16.7 c:pump_a 17.4 c:lift 18.1
    c:upb 18.8
    b:vss 23.1 b:lift 23.8 b:release 24.5 b:gate 25.2 b:vdd 25.9 b:out 26.8 b:vr 28.0
    b:top 28.9 b:pump_a 29.6 b:pump_b 30.3
}
set width [dict create b:out 1.0 b:vr 1.0]
set span [dict create]
set row_p 2.1
set row_n 10.3
set row_b 19.4
set edge {vss 0.4 vdd 0.9}
set left_port -0.2

# Fix the generator's offsets
# A device with guard 1 is placed by the lower left corner of its ring
# centre lines, which are 1.58 um apart across. Above that corner, a device
# with its gate on top has its drain and source lines from up and its gate
# pad's top at pad plus the width, and one with its gate below has its lines
# from down and its gate pad from low.
set pitch 1.58
set offset {
    nfet {up 0.475 pad 0.865 down 0.785 low 0.395}
    pfet {up 0.475 pad 0.91 down 0.835 low 0.40}
}

# Place a device and run its drain and source lines to their channel
# Returns the x of its gate line and the y where that line meets the pad.
proc place {name type width left right x row gates_up channel grc} {
    global pitch offset track
    box [um $x] [um $row] [um $x] [um $row]
    generate sky130_fd_pr__${type}_01v8 $name w $width l 0.15 nf 1 guard 1 \
        topc $gates_up botc [expr {!$gates_up}] grc $grc
    set center [expr {$x + $pitch / 2}]
    if {$gates_up} {
        set near [expr {$row + [dict get $offset $type up] + 0.1}]
        set pad [expr {$row + $width + [dict get $offset $type pad] - 0.1}]
    } else {
        set near [expr {$row + [dict get $offset $type down] + $width - 0.1}]
        set pad [expr {$row + [dict get $offset $type low] + 0.1}]
    }
    foreach side {-1 1} net [list $left $right] {
        set line [expr {$center + $side * 0.22}]
        set y [dict get $track $channel:$net]
        rect metal1 [expr {$line - 0.115}] [expr {min($y - 0.16, $near)}] \
            [expr {$line + 0.115}] [expr {max($y + 0.16, $near)}]
        via1 [expr {$line + $side * 0.03}] $y
        reach $channel:$net $line
    }
    return [list $center $pad]
}

# List the logic columns from the left
# Each column gives its PMOS and its NMOS (name, width, left line, right line)
# and their shared gate. The order follows the ring of the two break-before-
# make paths, interleaved, so that each stage drives a column near its own.
set columns {
    inb_p 0.84 inb vdd inb_n 0.42 inb vss in
    down_pa 1 vdd down_mid down_na 0.42 vss down in
    down_pb 1 down_mid down down_nb 0.42 vss down up_seen
    up_seen_p 0.84 vdd up_seen up_seen_n 0.42 vss up_seen up_delay
    down_delay_p 0.84 vdd down_delay down_delay_n 0.42 vss down_delay down
    up_delay_p 0.84 vdd up_delay up_delay_n 0.42 vss up_delay up
    down_seen_p 0.84 vdd down_seen down_seen_n 0.42 vss down_seen down_delay
    up_pb 1 up_mid up up_nb 0.42 vss up down_seen
    up_pa 1 up_mid vdd up_na 0.42 up vss inb
    upb_p 0.84 vdd upb upb_n 0.42 vss upb up
    lift_off 0.42 vdd lift - - - - up
}

# Place the logic
# A PMOS with a logic output on one line gets that output's spine 0.6 um
# beyond it, on the right where it can.
set spine [dict create]
set x 2.6
set count [expr {[llength $columns] / 9}]
set index 0
foreach {p_name p_width p_left p_right n_name n_width n_left n_right gate} $columns {
    incr index
    set last [expr {$index == $count}]
    lassign [place $p_name pfet $p_width $p_left $p_right $x $row_p 1 a $last] center low
    set high [expr {[dict get $track l:$gate] + 0.16}]
    if {$n_name ne "-"} {
        set next_n [lindex $columns [expr {$index * 9 + 4}]]
        lassign [place $n_name nfet $n_width $n_left $n_right $x $row_n 0 n \
            [expr {$next_n eq "-" || $last}]] center high
    }
    if {![string match *mid $p_right] && $p_right ne "vdd"} {
        dict set spine $p_right [expr {$center + 0.6}]
    } elseif {![string match *mid $p_left] && $p_left ne "vdd"} {
        dict set spine $p_left [expr {$center - 0.6}]
    }

    # join the two gates and tap their gate track
    rect metal1 [expr {$center - 0.115}] $low [expr {$center + 0.115}] $high
    via1 $center [dict get $track l:$gate]
    reach l:$gate $center
    set x [expr {$x + $pitch}]
}
set logic_end $x

# List the switch row from the left
# Each entry gives the name, type, width, left line, right line and gate.
set switches {
    release_lo nfet 1 release vss upb
    pulldown nfet 1.2 vss out down
    precharge nfet 1 release vdd up
    pullup nfet 2 vr out gate
    lift_start nfet 0.42 out lift up
    lift_hold nfet 1 out lift gate
    release_hi nfet 1 release gate vdd
    lift pfet 0.5 gate top lift
    charge nfet 1 top vdd pump_a
    pump_a nfet 0.5 vdd pump_a pump_b
    start_a nfet 0.42 pump_a vdd vdd
    pump_b nfet 0.5 vdd pump_b pump_a
    start_b nfet 0.42 pump_b vdd vdd
}

# Place the switch row, half a pitch off the logic columns
# Each change of device type leaves 1.4 um, so that an n-well clears the
# p-type ring beside it. Only the last device of a type keeps the contacts of
# a ring side that it shares, because neighbours of different widths put
# their side contacts at different heights.
set corner [dict create]
set x [expr {2.6 + $pitch / 2}]
set types [lmap {name type width left right gate} $switches {set type}]
set index 0
set last nfet
foreach {name type width left right gate} $switches {
    if {$type ne $last} { set x [expr {$x + 1.4}] }
    set last $type
    incr index
    dict set corner $name $x
    set grc [expr {[lindex $types $index] ne $type}]
    lassign [place $name $type $width $left $right $x $row_b 0 b $grc] center pad

    # drop the gate to its track
    set y [dict get $track c:$gate]
    rect metal1 [expr {$center - 0.115}] [expr {$y - 0.16}] [expr {$center + 0.115}] $pad
    via1 $center $y
    reach c:$gate $center
    set x [expr {$x + $pitch}]
}

# Tie the rings
# The NMOS rings of the logic and of the first switch group touch, so one li
# strap on the left end ties each to vss. The PMOS well of the logic drops to
# the vdd track, the lift ring, whose well is the body of lift, rises to top,
# and the second switch group rises to the vss track.
set vss_x [dict get $edge vss]
foreach ring_x [list 2.6 [dict get $corner release_lo]] row [list $row_n $row_b] {
    set y [expr {$row + 0.8}]
    rect locali [expr {$vss_x - 0.1}] [expr {$y - 0.15}] [expr {$ring_x + 0.085}] [expr {$y + 0.15}]
    mcon $vss_x $y
}
foreach {ring_x y key} [list \
    $logic_end [expr {$row_p + 0.6}] a:vdd \
    [expr {[dict get $corner lift] + $pitch}] [expr {$row_b + 0.9}] b:top \
    [dict get $corner charge] [expr {$row_b + 0.9}] b:vss] {
    set track_y [dict get $track $key]
    mcon $ring_x $y
    rect metal1 [expr {$ring_x - 0.13}] [expr {min($y, $track_y) - 0.16}] \
        [expr {$ring_x + 0.13}] [expr {max($y, $track_y) + 0.16}]
    via1 $ring_x $track_y
    reach $key $ring_x
}

# Raise the logic outputs on their spines
# Each spine runs from the PMOS drain in channel a to the highest track of
# its net, with a via on every track of the net that it passes.
dict for {net x} $spine {
    set high 0.0
    foreach channel {a l n c} {
        if {![dict exists $track $channel:$net]} { continue }
        set y [dict get $track $channel:$net]
        via2 $x $y
        reach $channel:$net $x
        set high [expr {max($high, $y)}]
    }
    rect metal3 [expr {$x - 0.2}] [dict get $track a:$net] [expr {$x + 0.2}] $high
}

# Shield each spine from the next, from channel a to channel n
set spines [lsort -real [dict values $spine]]
foreach left [lrange $spines 0 end-1] right [lrange $spines 1 end] {
    set x [expr {($left + $right) / 2.0}]
    rect metal3 [expr {$x - 0.2}] [dict get $track a:vdd] [expr {$x + 0.2}] [dict get $track n:vss]
    foreach key {l1:vss l2:vss l3:vss l4:vss n:vss} {
        via2 $x [dict get $track $key]
        reach $key $x
    }
}

# Join the gate and lift tracks to their switch row tracks
foreach {net x} {gate 13.0 lift 14.8} {
    set low [dict get $track c:$net]
    set high [dict get $track b:$net]
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    via2 $x $low
    via2 $x $high
    reach c:$net $x
    reach b:$net $x
}

# Place the capacitors
# No MIM may lie over nwell, diffusion, tap, poly, li or met1 (capm.10), and
# Magic keeps other met3 1.34 um from a MIM (capm.11), which sets the gaps
# between units of different plates and the heights of the nearest tracks.
proc capacitor {name width turn left bottom} {
    box 0um 0um 0um 0um
    generate sky130_fd_pr__cap_mim_m3_1 $name w $width l $width
    select cell $name
    if {$turn != 0} { rotate $turn }
    move to [um $left] [um $bottom]
    select clear
}

# Place the loads below channel a
# Each unit is turned so that its bottom-plate strip lies at the bottom, where
# one met4 bus ties every strip to vss. Each top plate rises on met4 to a jog
# of its own and runs across to its net: the spine of a logic output or the
# middle of a series node's track. Every unit stands right of its net and in
# the order of the nets from the left, and a unit further right jogs higher,
# so no two paths cross.
# A vss shield runs between each two paths, along their jogs and up between
# their risers, and drops to the strips between the units. Unshielded, the
# paths coupled up to 2.7 fF between logic nodes.
set load_bottom -17.6
set mid [dict create down_mid 5.7 up_mid 15.8]
set loads {
    inb_load inb 4 1.5
    down_mid_load down_mid 3 7.1
    down_load down 4.5 11.7
    up_seen_load up_seen 3 17.8
    down_delay_cap down_delay 3 22.4
    up_delay_cap up_delay 3 27.0
    down_seen_load down_seen 3 31.6
    up_mid_load up_mid 3 36.2
}
set count [expr {[llength $loads] / 4}]
set index 0
foreach {name net width left} $loads {
    capacitor $name $width 90 $left $load_bottom
    set from [expr {$left + 0.2 + $width / 2.0}]
    if {[dict exists $mid $net]} {
        set to [dict get $mid $net]
    } else {
        set to [dict get $spine $net]
    }
    set jog [expr {-1.7 - 1.4 * ($count - 1 - $index)}]
    set y [dict get $track a:$net]
    set plate [expr {$load_bottom + $width + 1.2}]
    rect metal4 [expr {$from - 0.2}] $plate [expr {$from + 0.2}] [expr {$jog + 0.2}]
    rect metal4 [expr {min($from, $to) - 0.2}] [expr {$jog - 0.2}] [expr {max($from, $to) + 0.2}] [expr {$jog + 0.2}]
    rect metal4 [expr {$to - 0.2}] [expr {$jog - 0.2}] [expr {$to + 0.2}] $y
    stack $to $y
    reach a:$net $to
    lappend jogs [list $to $from $jog [expr {$left + $width + 0.4}]]
    incr index
}
set load_right [lindex $jogs end 3]

# shield each path from the next one up
for {set k 0} {$k < $count - 1} {incr k} {
    lassign [lindex $jogs $k] to from jog right
    set next_to [lindex $jogs [expr {$k + 1}] 0]
    set between [expr {($to + $next_to) / 2.0}]
    set gap [expr {($right + [lindex $loads [expr {($k + 1) * 4 + 3}]]) / 2.0}]
    set y [expr {$jog + 0.7}]
    rect metal4 [expr {$between - 0.2}] [expr {$y - 0.2}] [expr {$gap + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$between - 0.2}] $y [expr {$between + 0.2}] -0.6
    rect metal4 [expr {$gap - 0.2}] [expr {$load_bottom + 0.1}] [expr {$gap + 0.2}] [expr {$y + 0.2}]
}

# Place the upb load right of the logic
# Its top plate reaches the upb spine on met4, and its bottom plate drops to
# the first shield of channel l, which runs on under it.
capacitor upb_load 3 0 21.6 2.6
rect metal4 [expr {[dict get $spine upb] - 0.2}] 4.1 22.2 4.5
via3 [dict get $spine upb] 4.3
via2 25.1 [dict get $track l1:vss]
reach l1:vss 25.1

# tie the load strips to the vss edge line
set vss_low -6.0
rect metal4 0.2 [expr {$load_bottom + 0.1}] [expr {$load_right - 0.06}] [expr {$load_bottom + 0.42}]
rect metal4 0.2 [expr {$load_bottom + 0.1}] 0.6 $vss_low
stack $vss_x $vss_low
via1 $vss_x $vss_low
rect metal2 [expr {$vss_x - 0.2}] [expr {$vss_low - 0.3}] [expr {$vss_x + 0.2}] [expr {$vss_low + 0.3}]

# Place the bootstrap and pump capacitors above channel b
# Each bottom plate reaches down on met3 to its track, and each top plate
# on met4. The pump top plates go on to channel c, and the pump bottom plates
# to up and upb there.
set cap_bottom 31.9
capacitor cboot 8 0 7.8 $cap_bottom
capacitor cpump_a 4 0 19.0 $cap_bottom
capacitor cpump_b 4 0 28.2 $cap_bottom

# drop the bottom plates
foreach {key x} {b:out 8.5 c:upb 19.25 c:up 32.0} {
    set y [dict get $track $key]
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$cap_bottom + 0.1}]
    via2 $x $y
    reach $key $x
}

# drop the top plates
foreach {net x channels} {top 15.2 b pump_a 22.0 {b c} pump_b 29.0 {b c}} {
    set low 1e9
    foreach channel $channels {
        set y [dict get $track $channel:$net]
        stack $x $y
        reach $channel:$net $x
        set low [expr {min($low, $y)}]
    }
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$cap_bottom + 0.6}]
}

# Draw the edge lines
# vss also reaches the load strips and the shields of channel l.
foreach key {l1:vss l2:vss l3:vss l4:vss} {
    reach $key $logic_end
}
foreach {net x low} [list vss $vss_x $vss_low vdd [dict get $edge vdd] 1e9] {
    set high -1e9
    foreach key [dict keys $track *:$net] {
        set y [dict get $track $key]
        via1 $x $y
        reach $key $x
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {$low - 0.16}] [expr {$x + 0.13}] [expr {$high + 0.16}]
}

# Bring the ports to the left edge
foreach key {l:in b:out b:vr} {
    reach $key $left_port
}

# Draw the met2 tracks
dict for {key ends} $span {
    lassign $ends low high
    set y [dict get $track $key]
    set half 0.2
    if {[dict exists $width $key]} { set half [expr {[dict get $width $key] / 2.0}] }
    rect metal2 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
}

# Label the ports in the schematic's order
set index 1
foreach {net layer x y} [list \
    in metal2 $left_port [dict get $track l:in] \
    out metal2 $left_port [dict get $track b:out] \
    vr metal2 $left_port [dict get $track b:vr] \
    vdd metal1 [dict get $edge vdd] [expr {$row_b + 0.3}] \
    vss metal1 $vss_x [expr {$row_b + 2.0}]] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1um 0 0 0 c $layer
    port make $index
    incr index
}

# Label the inner nets that testbenches probe
# Each label sits on the bare end of its track, beyond the last via.
foreach key {
    n:inb n:down a:down_mid n:up a:up_mid n:upb n:up_delay n:up_seen n:down_delay
    n:down_seen c:gate b:top c:lift b:release b:pump_a b:pump_b
} {
    set net [lindex [split $key :] 1]
    set x [expr {[lindex [dict get $span $key] 0] - 0.25}]
    set y [dict get $track $key]
    box [um [expr {$x - 0.03}]] [um [expr {$y - 0.03}]] [um [expr {$x + 0.03}]] [um [expr {$y + 0.03}]]
    label $net FreeSans 0.1um 0 0 0 c metal2
}

cd ..
writeall force
