# Bootstrapped transmission gate layout

# Draw in an empty folder
# The generators name a cell by a short hash of its parameters, which two
# parameter sets can share, and Magic reads a cell of that name from the
# folder when there is one, whatever drew it. Each device is therefore
# generated where no such file exists and renamed after its instance here.
file mkdir tg_switch.draw
cd tg_switch.draw
load tg_switch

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

# land a met3 pad on a met2 track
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

# place a generated device under a name of this cell's own
proc generate {device name args} {
    magic::gencell sky130::$device $name {*}$args
    cellname rename [instance list celldef $name] tg_switch_$name
}

# widen a track's span to reach x
proc reach {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# Set the floor plan
# Row A (signal devices, gates up) sits on the source and drain channel A,
# row B (bootstrap and pump, gates down) under channel B, and the gate
# channel lies between the rows. Row B is offset by half a pitch, so the gate
# lines of the two rows never share a column. Nets that two channels need are
# joined by met1 lines on the left edge, and the pump nets by met4 lines just
# inside it.
# The lift track runs beside clkb on purpose. Its 1.6 fF to clkb takes back the
# charge that the rising clk puts on lift while lift_off and lift_start are
# both off, which lifted it 25 mV above vdd at ss_cold in the schematic.
# In channel A it runs beside bottom, and on past the last device, because lift
# overshoots vdd as lift_off pulls it back at turn-off. Its 2.5 fF to bottom
# keeps the largest oxide voltage at 1.626 V at ss_cold, against 1.630 V with
# the 0.8 fF of tracks that end at the last device.
set track {
    a:a 0.8 a:vss 1.5 a:b 2.2 a:vdd 2.9 a:bottom 3.6 a:lift 4.3
    g:clk 10.7 g:gate 11.4 g:pump_b 12.1 g:vdd 12.8 g:pump_a 13.5 g:lift 14.2 g:clkb 14.9
    b:release 18.2 b:top 18.9 b:gate 19.6 b:pump_a 20.3 b:pump_b 21.0 b:vdd 21.7 b:vss 22.4
}
set span [dict create]
set row_a 5.0
set row_b 15.5
set edge {vss 0.4 vdd 0.9 lift 1.4 gate 1.9}
set left_edge -4.05
set right_edge 28.4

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

# List the devices of each row from the left
# Each entry gives the name, type, width, left line, right line and gate.
set row_a_devices {
    lift_hold nfet 1 lift bottom gate
    lift_start nfet 0.42 lift bottom clk
    ground nfet 1 vss bottom clkb
    input nfet 1 a bottom gate
    main_n nfet 4 a b gate
    dummy_n nfet 2 b b clkb
    lift_off pfet 0.42 vdd lift clk
    main_p pfet 2 a b clkb
    dummy_p pfet 1 b b clk
}
set row_b_devices {
    start_a nfet 0.42 vdd pump_a vdd
    start_b nfet 0.42 vdd pump_b vdd
    pump_a nfet 0.5 vdd pump_a pump_b
    pump_b nfet 0.5 vdd pump_b pump_a
    charge nfet 1 vdd top pump_a
    precharge nfet 1 vdd release clk
    release_hi nfet 1 gate release vdd
    release_lo nfet 1 release vss clkb
    lift pfet 0.5 gate top lift
}

# Leave the ring contacts of a shared side to the right-hand device
# Neighbours of different widths put their side contacts at different
# heights, which then sit too close on the common side.
proc shared_side {devices name} {
    set names {}
    set types {}
    foreach {device type width left right gate} $devices {
        lappend names $device
        lappend types $type
    }
    set index [lsearch -exact $names $name]
    if {[lindex $types [expr {$index + 1}]] eq [lindex $types $index]} {
        return 0
    }
    return 1
}

# Place row A, gates up
# The PMOS group starts 1.4 um after the last NMOS ring so that its n-well
# clears the p-type ring.
set x 2.6
set last nfet
foreach {name type width left right gate} $row_a_devices {
    if {$type ne $last} { set x [expr {$x + 1.4}] }
    set last $type
    box [um $x] [um $row_a] [um $x] [um $row_a]
    generate sky130_fd_pr__${type}_01v8 $name w $width l 0.15 nf 1 guard 1 topc 1 botc 0 \
        grc [shared_side $row_a_devices $name]
    set center [expr {$x + $pitch / 2}]
    set start [expr {$row_a + [dict get $offset $type up]}]

    # drop the drain and source lines to channel A
    foreach side {-1 1} net [list $left $right] {
        set line [expr {$center + $side * 0.22}]
        set y [dict get $track a:$net]
        rect metal1 [expr {$line - 0.115}] [expr {$y - 0.16}] [expr {$line + 0.115}] [expr {$start + 0.1}]
        via1 [expr {$line + $side * 0.03}] $y
        reach a:$net $line
    }

    # raise the gate to the gate channel
    set pad [expr {$row_a + $width + [dict get $offset $type pad]}]
    set y [dict get $track g:$gate]
    rect metal1 [expr {$center - 0.115}] [expr {$pad - 0.1}] [expr {$center + 0.115}] [expr {$y + 0.16}]
    via1 $center $y
    reach g:$gate $center
    set x [expr {$x + $pitch}]
}
set pmos_ring_a $x

# Place row B, gates down
set x [expr {2.6 + $pitch / 2}]
set last nfet
foreach {name type width left right gate} $row_b_devices {
    if {$type ne $last} { set x [expr {$x + 1.2}] }
    set last $type
    box [um $x] [um $row_b] [um $x] [um $row_b]
    generate sky130_fd_pr__${type}_01v8 $name w $width l 0.15 nf 1 guard 1 topc 0 botc 1 \
        grc [shared_side $row_b_devices $name]
    set center [expr {$x + $pitch / 2}]
    set end [expr {$row_b + [dict get $offset $type down] + $width}]

    # raise the drain and source lines to channel B
    foreach side {-1 1} net [list $left $right] {
        set line [expr {$center + $side * 0.22}]
        set y [dict get $track b:$net]
        rect metal1 [expr {$line - 0.115}] [expr {$end - 0.1}] [expr {$line + 0.115}] [expr {$y + 0.16}]
        via1 [expr {$line + $side * 0.03}] $y
        reach b:$net $line
    }

    # drop the gate to the gate channel
    set pad [expr {$row_b + [dict get $offset $type low]}]
    set y [dict get $track g:$gate]
    rect metal1 [expr {$center - 0.115}] [expr {$y - 0.16}] [expr {$center + 0.115}] [expr {$pad + 0.1}]
    via1 $center $y
    reach g:$gate $center
    set x [expr {$x + $pitch}]
}
set lift_ring $x

# Tie the rings
# The NMOS rings of each row touch, so one li strap on the left end ties a
# row to vss. The vdd well ring drops to the vdd track and the lift ring,
# whose well is the body of lift, rises to top.
set vss_x [dict get $edge vss]
foreach ring_x [list 2.6 [expr {2.6 + $pitch / 2}]] row [list $row_a $row_b] {
    set y [expr {$row + 0.8}]
    rect locali [expr {$vss_x - 0.1}] [expr {$y - 0.15}] [expr {$ring_x + 0.085}] [expr {$y + 0.15}]
    mcon $vss_x $y
}
set y [expr {$row_a + 0.6}]
mcon $pmos_ring_a $y
rect metal1 [expr {$pmos_ring_a - 0.13}] [expr {[dict get $track a:vdd] - 0.16}] [expr {$pmos_ring_a + 0.13}] [expr {$y + 0.16}]
via1 $pmos_ring_a [dict get $track a:vdd]
reach a:vdd $pmos_ring_a
set y [expr {$row_b + 0.9}]
mcon $lift_ring $y
rect metal1 [expr {$lift_ring - 0.13}] [expr {$y - 0.16}] [expr {$lift_ring + 0.13}] [expr {[dict get $track b:top] + 0.16}]
via1 $lift_ring [dict get $track b:top]
reach b:top $lift_ring

# Place the capacitors
# No MIM may lie over nwell, diffusion, tap, poly, li or met1 (capm.10), so
# the pump capacitors stand left of the edge lines and the bootstrap capacitor
# right of the rows, above channel A so that nothing of b runs under it. Only
# the pumps' bottom-plate strips, which carry no MIM, reach over the edge
# lines. Magic keeps other met3 1.34 um from a MIM, which sets the gaps and
# where the top plates drop to met2.
proc capacitor {name width length turn left bottom} {
    box 0um 0um 0um 0um
    generate sky130_fd_pr__cap_mim_m3_1 $name w $width l $length
    select cell $name
    if {$turn != 0} { rotate $turn }
    move to [um $left] [um $bottom]
    select clear
}
capacitor cpump_b 4 4 0 $left_edge 7.0
capacitor cpump_a 4 4 0 $left_edge 12.6
capacitor cboot 13.5 9 90 19.0 4.2

# join the pump bottom plates to the clocks inside their strips
foreach net {clk clkb} {
    via2 0.6 [dict get $track g:$net]
}

# run the pump top plates out past their strips, then on met4 to both tracks
foreach net {pump_a pump_b} line {2.5 3.3} jog {17.45 6.55} plate {16.4 7.6} {
    rect metal4 -1.0 [expr {min($jog, $plate) - 0.15}] -0.6 [expr {max($jog, $plate) + 0.15}]
    rect metal4 -1.0 [expr {$jog - 0.15}] [expr {$line + 0.2}] [expr {$jog + 0.15}]
    set low [expr {min($jog, [dict get $track g:$net]) - 0.15}]
    set high [expr {max($jog, [dict get $track b:$net] + 0.5) + 0.2}]
    rect metal4 [expr {$line - 0.2}] $low [expr {$line + 0.2}] $high
    foreach channel {g b} {
        set y [dict get $track $channel:$net]
        rect metal3 [expr {$line - 0.2}] [expr {$y - 0.2}] [expr {$line + 0.2}] [expr {$y + 0.7}]
        via2 $line $y
        via3 $line [expr {$y + 0.5}]
        reach $channel:$net $line
    }
}

# drop the bootstrap bottom plate to the bottom track
rect metal3 19.4 3.4 19.8 4.4
via2 19.6 [dict get $track a:bottom]
reach a:bottom 19.6

# run lift beside bottom the whole length of channel A
reach a:lift 19.6
reach a:bottom 1.1

# take the bootstrap top plate out of its left side to the top track
set y [dict get $track b:top]
rect metal3 17.4 [expr {$y - 0.55}] 17.8 [expr {$y + 0.2}]
via2 17.6 $y
via3 17.6 [expr {$y - 0.35}]
rect metal4 17.4 [expr {$y - 0.5}] 20.0 [expr {$y - 0.2}]
reach b:top 17.6

# Draw the edge lines
foreach {net x} $edge {
    set low 1e9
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

# Bring the ports to the cell edges
set left_port [expr {$left_edge + 0.3}]
set right_port [expr {$right_edge - 0.3}]
reach a:a $left_port
reach a:b $right_port
reach g:clk $left_port
reach g:clkb $left_port

# shield b from a along channel A
reach a:vss [lindex [dict get $span a:a] 1]

# Draw the met2 tracks
dict for {key ends} $span {
    lassign $ends low high
    set y [dict get $track $key]
    rect metal2 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
}

# Label the ports in the schematic's order
set index 1
foreach {net layer x y} [list \
    a metal2 $left_port [dict get $track a:a] \
    b metal2 $right_port [dict get $track a:b] \
    clk metal2 $left_port [dict get $track g:clk] \
    clkb metal2 $left_port [dict get $track g:clkb] \
    vdd metal1 [dict get $edge vdd] [dict get $track b:vdd] \
    vss metal1 [dict get $edge vss] [dict get $track b:vss]] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1um 0 0 0 c $layer
    port make $index
    incr index
}

# Label the inner nets that testbenches probe
foreach {net key} {gate g:gate top b:top bottom a:bottom lift g:lift release b:release pump_a g:pump_a pump_b g:pump_b} {
    set x [expr {[lindex [dict get $span $key] 0] + 0.2}]
    set y [dict get $track $key]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net FreeSans 0.1um 0 0 0 c metal2
}

cd ..
writeall force
