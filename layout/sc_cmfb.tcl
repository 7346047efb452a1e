# Switched-capacitor CMFB layout

# Start from an empty cell
# load reads the sc_cmfb.mag of the last build, and every shape below would be
# painted over the old ones, so the old file is removed first.
file delete -force sc_cmfb.mag
load sc_cmfb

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

# change a met4 line to met3
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
# The guard rings' outer bottom edge is y = 0 and x = 0 is the mirror axis.
# Clock tracks and rails lie below the switches, source and drain tracks
# above them, and the capacitors on top.
set track {
    p2b -2.6 p1b -2.0 p2 -1.4 p1 -0.8
    vcm 10.4 vbcm 11.1 csp_out 11.8 csn_out 11.8 csp_cmfb 12.5 csn_cmfb 12.5
    outp 13.2 outn 13.2 cmfb 13.9
}
set span [dict create]
set vss_y -4.1
set vdd_y -3.3
set cap_y 16.0

# Fix the generator's offsets
# A device with guard 1 and topc 0 is 1.58 um wide between ring centres, so
# neighbours at that pitch share one ring side. Its bounding box lies 0.085 um
# inside the ring, its gate contact reaches y = 0.7 and its source and drain
# lines end at the heights below.
set pitch 1.58
set ring 0.085
set gate_top 0.7
set strip_top {nfet 4.87 pfet 8.92}

# List the switch pairs of the P half
# Each row gives the Cs side, the far side, the clocks and the distances of
# the PMOS and NMOS from the axis. The N half is the mirror image.
set switches {
    c csp_out outp p2 p2b 5.53 13.24
    a csp_out vcm p1 p1b 3.95 11.66
    b csp_cmfb vbcm p1 p1b 2.37 10.08
    d csp_cmfb cmfb p2 p2b 0.79 8.50
}

# Place and wire the switches
foreach side {-1 1} half {p n} {
    foreach {name inner outer gate gateb pmos_offset nmos_offset} $switches {
        if {$half eq "n"} {
            set inner [string map {csp_ csn_} $inner]
            if {$outer eq "outp"} { set outer outn }
        }
        foreach type {nfet pfet} offset [list $nmos_offset $pmos_offset] \
            width {4 8} clock [list $gate $gateb] {
            set center [expr {$side * $offset}]
            set corner [expr {$center - $pitch / 2}]
            box [um $corner] [um $ring] [um $corner] [um $ring]
            magic::gencell sky130::sky130_fd_pr__${type}_01v8 ${type}_${name}_${half} \
                w $width l 0.15 nf 1 guard 1 topc 0

            # drop the gate to its clock track
            set y [dict get $track $clock]
            rect metal1 [expr {$center - 0.145}] [expr {$y - 0.16}] [expr {$center + 0.145}] $gate_top
            via1 $center $y
            reach $clock $center

            # raise source and drain to their tracks, inner line to the Cs side
            foreach direction [list [expr {-$side}] $side] net [list $inner $outer] {
                set x [expr {$center + $direction * 0.22}]
                set y [dict get $track $net]
                rect metal1 [expr {$x - 0.115}] [expr {[dict get $strip_top $type] - 0.1}] \
                    [expr {$x + 0.115}] [expr {$y + 0.16}]
                via1 [expr {$x + $direction * 0.03}] $y
                reach $net $x
            }
        }
    }
}

# Place the capacitors, Cc P, Cs P, Cs N and Cc N from the left
# Each unit is turned so that its bottom-plate strip is on top, away from the
# tracks. The top plate drops on met4 and changes to met3 only 1.4 um below
# the MIM edge, because Magic keeps other met3 1.34 um from a MIM.
foreach name {cc_p cs_p cs_n cc_n} left {-16.35 -7.89 0.57 9.03} \
    top_net {outp csp_out csn_out outn} bottom_net {cmfb csp_cmfb csn_cmfb cmfb} \
    bottom_x {1.2 1.2 6.12 6.12} top_x {5.7 5.7 1.62 1.62} {
    box [um $left] [um $cap_y] [um $left] [um $cap_y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 6.92 l 6.92
    select cell $name
    rotate 270
    select clear

    # extend the bottom plate down to its track
    set x [expr {$left + $bottom_x}]
    set y [dict get $track $bottom_net]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$cap_y + 0.1}]
    via2 $x $y
    reach $bottom_net $x

    # drop the top plate to its track
    set x [expr {$left + $top_x}]
    set y [dict get $track $top_net]
    rect metal4 [expr {$x - 0.2}] 14.4 [expr {$x + 0.2}] [expr {$cap_y + 0.6}]
    via3 $x 14.6
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] 14.8
    via2 $x $y
    reach $top_net $x
}

# Draw the met2 tracks
dict for {net ends} $span {
    lassign $ends low high
    set y [dict get $track $net]
    rect metal2 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {$high + 0.3}] [expr {$y + 0.2}]
}

# Draw the rails
rect metal1 -16.35 [expr {$vss_y - 0.25}] 16.35 [expr {$vss_y + 0.25}]
rect metal1 -6.6 [expr {$vdd_y - 0.25}] 6.6 [expr {$vdd_y + 0.25}]

# Tie every ring side to its rail, substrate to vss and well to vdd
foreach side {-1 1} {
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$side * (8.5 - $pitch / 2 + $k * $pitch)}]
        rect viali [expr {$x - 0.085}] 0.4 [expr {$x + 0.085}] 2.0
        rect metal1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] 2.06
    }
}
for {set k -4} {$k <= 4} {incr k} {
    set x [expr {$k * $pitch}]
    rect viali [expr {$x - 0.085}] 0.4 [expr {$x + 0.085}] 2.0
    rect metal1 [expr {$x - 0.115}] $vdd_y [expr {$x + 0.115}] 2.06
}

# Label the ports in the schematic's order
# Each label sits at a track end, clear of the vias.
set index 1
foreach {net layer} {outp metal2 outn metal2 cmfb metal2 vcm metal2 vbcm metal2
    p1 metal2 p1b metal2 p2 metal2 p2b metal2 vdd metal1 vss metal1} {
    if {$net eq "vdd"} {
        set x [expr {$pitch / 2}]
        set y $vdd_y
    } elseif {$net eq "vss"} {
        set x 0.0
        set y $vss_y
    } else {
        lassign [dict get $span $net] low high
        set x [expr {$net eq "outn" ? $high + 0.2 : $low - 0.2}]
        set y [dict get $track $net]
    }
    box [um $x] [um $y] [um $x] [um $y]
    label $net FreeSans 0.1um 0 0 0 c $layer
    port make $index
    incr index
}

# Label the inner nets
foreach net {csp_out csp_cmfb csn_out csn_cmfb} {
    lassign [dict get $span $net] low high
    set x [expr {[string match csn* $net] ? $high + 0.2 : $low - 0.2}]
    set y [dict get $track $net]
    box [um $x] [um $y] [um $x] [um $y]
    label $net FreeSans 0.1um 0 0 0 c metal2
}

writeall force
quit -noprompt
