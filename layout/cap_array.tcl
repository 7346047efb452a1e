# cap_array layout

load cap_array

# Start from an empty cell
# load reads any cap_array.mag left in build/layout, and the new units would land on its old ones.
select top cell
select area
delete
select clear

puts "cap_array: placing units"

# Unit and pitch
# A column gap holds one lane beside one bottom-plate strip. The centre gap holds a vgn lane
# and a vgp lane side by side, so it is 1 um wider. The row gap holds two bottom-plate tracks,
# each 1.34 um from the MIM edges, or one in its middle, because Magic's capm.11 flags any
# other met3 edge closer than 1.34 um, even one on the plate's own net.
set unit 7.53
set column_gap 4.70
set centre_gap 5.70
set row_gap 3.98
set lane_width 0.60
set half_lane [expr {$lane_width / 2.0}]
set pitch_x [expr {$unit + $column_gap}]
set pitch_y [expr {$unit + $row_gap}]

# Map, row 0 on top, as in spice/cap_array.spice
#   A = C2P (vgp, c2p), B = C2N (vgn, c2n), E = C2XP (vgp, c2xp), F = C2XN (vgn, c2xn),
#   C = CrefP (vgp, ref), D = CrefN (vgn, ref), X = dummy
set map {
    XXXXXXXXXXXX
    XCDABABABCDX
    XDCFEFEFEDCX
    XCDEFEFEFCDX
    XDCBABABADCX
    XXXXXXXXXXXX
}
array set bottom_net {A c2p B c2n C ref D ref E c2xp F c2xn X vss}

# Lower-left corner of a unit's MIM plate
proc plate_x {column} {
    global pitch_x centre_gap column_gap
    set x [expr {$column * $pitch_x}]
    if {$column >= 6} { set x [expr {$x + $centre_gap - $column_gap}] }
    return $x
}
proc plate_y {row} { global pitch_y; return [expr {(5 - $row) * $pitch_y}] }

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Draw a via with its landing on both metals
proc via {cut lower upper xc yc} {
    rect $lower [expr {$xc - 0.21}] [expr {$yc - 0.21}] [expr {$xc + 0.21}] [expr {$yc + 0.21}]
    rect $upper [expr {$xc - 0.21}] [expr {$yc - 0.21}] [expr {$xc + 0.21}] [expr {$yc + 0.21}]
    rect $cut [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
}

# Assign the lanes
# Mirrored about the vertical axis, the map sends vgp units onto vgn units, so the lanes of
# the two nets are mirror images. vgp takes gaps 0, 2 and 4 and vgn gaps 1 and 3 on the left,
# vgn takes gaps 6, 8 and 10 and vgp gaps 7 and 9 on the right, and the centre gap holds 5L
# (vgn) beside 5R (vgp). Each net has six lanes. Gap g lies right of column g.
foreach {lane net} {0 vgp 1 vgn 2 vgp 3 vgn 4 vgp 5L vgn 5R vgp 6 vgn 7 vgp 8 vgn 9 vgp 10 vgn} {
    set lane_net($lane) $net
}
proc lane_x {lane} {
    global unit column_gap
    if {$lane eq "5L"} { return [expr {[plate_x 5] + $unit + $column_gap / 2.0}] }
    if {$lane eq "5R"} { return [expr {[plate_x 6] - $column_gap / 2.0}] }
    return [expr {[plate_x $lane] + $unit + $column_gap / 2.0}]
}
proc left_lane {column} { if {$column == 6} { return 5R }; return [expr {$column - 1}] }
proc right_lane {column} { if {$column == 5} { return 5L }; return $column }

# Orient each unit
# A generated unit carries its bottom-plate strip on the right, and a flipped unit on the left.
# An unflipped core unit ties its top plate to the lane on its left, a flipped one to the lane
# on its right. With the checkerboard map and the lanes above, flipping the even rows of the
# left half and the odd rows of the right half ties every top plate to a lane of its own net
# and turns every core strip towards a lane of the other net: each net's lanes pass six C2
# strips, six C2X strips and eight Cref strips of the other net. The dummy columns follow
# their half, so that each outer lane passes one strip in every row. Row 0 is unflipped and
# row 5 flipped, so the lanes that cross them on the way to the buses pass dummy strips.
proc flipped {row column} {
    if {$row == 0} { return 0 }
    if {$row == 5} { return 1 }
    if {$column <= 5} { return [expr {$row % 2 == 0}] }
    return [expr {$row % 2 == 1}]
}

# Place the units
set row 0
foreach line $map {
    for {set column 0} {$column < 12} {incr column} {
        set letter [string index $line $column]
        set flip [flipped $row $column]
        set x [expr {[plate_x $column] - ($flip ? 1.66 : 0.2)}]
        set y [expr {[plate_y $row] - 0.2}]
        set name xr${row}c${column}
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit l $unit
        if {$flip} {
            select cell $name
            sideways
        }
        set unit_letter($row,$column) $letter
        set unit_flip($row,$column) $flip
    }
    incr row
}
select clear

puts "cap_array: top plates"

# Tie each top plate to its lane
# The bridge is 2 um tall at mid-height and reaches across the gap to the lane.
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 10} {incr column} {
        set x [plate_x $column]
        set yc [expr {[plate_y $row] + $unit / 2.0}]
        if {$unit_flip($row,$column)} {
            set lane [right_lane $column]
            rect metal4 [expr {$x + $unit - 0.7}] [expr {$yc - 1}] [expr {[lane_x $lane] + $half_lane}] [expr {$yc + 1}]
        } else {
            set lane [left_lane $column]
            rect metal4 [expr {[lane_x $lane] - $half_lane}] [expr {$yc - 1}] [expr {$x + 0.7}] [expr {$yc + 1}]
        }
    }
}

# Draw the lanes and the two buses
# vgp lanes run from the bottom edge of row 4 to the bus above row 0, and vgn lanes from the
# top edge of row 1 to the bus below row 5, so every lane has the same length. Rotated by half
# a turn, each vgp lane lies on a vgn lane.
set top_bus_low [expr {[plate_y 0] + $unit + 0.8}]
set top_bus_high [expr {$top_bus_low + 1.2}]
set bottom_bus_high [expr {[plate_y 5] - 0.8}]
set bottom_bus_low [expr {$bottom_bus_high - 1.2}]
foreach lane [array names lane_net] {
    set xc [lane_x $lane]
    if {$lane_net($lane) eq "vgp"} {
        rect metal4 [expr {$xc - $half_lane}] [expr {[plate_y 4] - 0.2}] [expr {$xc + $half_lane}] $top_bus_high
    } else {
        rect metal4 [expr {$xc - $half_lane}] $bottom_bus_low [expr {$xc + $half_lane}] [expr {[plate_y 1] + $unit + 0.2}]
    }
}
rect metal4 [expr {[lane_x 0] - $half_lane}] $top_bus_low [expr {[lane_x 9] + $half_lane}] $top_bus_high
rect metal4 [expr {[lane_x 1] - $half_lane}] $bottom_bus_low [expr {[lane_x 10] + $half_lane}] $bottom_bus_high

puts "cap_array: bottom plates"

# Assign the tracks of the gap below each row
# Gap 0 (above row 1) carries c2n beside the dummies and c2p beside row 1, gap 4 (below row 4)
# c2n beside row 4 and c2p beside the dummies, gaps 1 and 3 one ref track each, and the middle
# gap 2 carries c2xp beside row 2 and c2xn beside row 3, the only tracks of the two c2x nets.
# Flipped top to bottom, with p and n exchanged, the tracks of each gap take the places of
# those of its mirror gap. Every lane crosses one c2p track, one c2n track and both ref tracks.
proc upper_track {row} { return [list [expr {[plate_y $row] - 1.84}] [expr {[plate_y $row] - 1.34}]] }
proc lower_track {row} { return [list [expr {[plate_y $row] - 2.64}] [expr {[plate_y $row] - 2.14}]] }
proc middle_track {row} { return [list [expr {[plate_y $row] - 2.24}] [expr {[plate_y $row] - 1.74}]] }
array set track [list \
    0,c2n [upper_track 0] 0,c2p [lower_track 0] \
    1,ref [middle_track 1] \
    2,c2xp [upper_track 2] 2,c2xn [lower_track 2] \
    3,ref [middle_track 3] \
    4,c2n [upper_track 4] 4,c2p [lower_track 4]]

# Choose the gap that each row's nets reach
array set reach {
    1,c2p 0 1,c2n 0 1,ref 1
    2,c2xp 2 2,c2xn 2 2,ref 1
    3,c2xp 2 3,c2xn 2 3,ref 3
    4,c2p 4 4,c2n 4 4,ref 3
}

# Set the side buses
# Outward from the array come ref, then c2p on the left and c2n on the right. The ref bus
# joins gaps 1 and 3 on both sides. c2xp leaves on the left and c2xn on the right, each
# through met2 under the two buses of its side to a port at the cell's edge.
set left_edge [plate_x 0]
set right_edge [expr {[plate_x 11] + $unit}]
set short_left [expr {$left_edge - 1.8}]
set short_right [expr {$right_edge + 1.8}]
set ref_left [expr {$left_edge - 2.9}]
set ref_right [expr {$right_edge + 2.9}]
set c2p_left [expr {$left_edge - 3.9}]
set c2n_right [expr {$right_edge + 3.9}]
set dip_inner 1.59
set dip_outer 4.5
set port_end 5.3

proc track {low_high x1 x2} {
    rect metal3 $x1 [lindex $low_high 0] $x2 [lindex $low_high 1]
}
proc middle {low_high} { return [expr {([lindex $low_high 0] + [lindex $low_high 1]) / 2.0}] }

# Draw the c2p, c2n and ref tracks
# c2p and c2n cross the whole array in gaps 0 and 4, so every lane crosses both.
track $track(0,c2n) $short_left $c2n_right
track $track(4,c2n) $short_left $c2n_right
track $track(0,c2p) $c2p_left $short_right
track $track(4,c2p) $c2p_left $short_right
track $track(1,ref) $ref_left $ref_right
track $track(3,ref) $ref_left $ref_right

# Draw the c2x tracks
# c2xp runs from its port to column 8 and c2xn from column 3 to its port, each ending just
# past the via of an underpass, mirror images of each other. c2xp crosses lanes 0 to 7 (five
# vgp, four vgn) and c2xn lanes 3 to 10 (five vgn, four vgp).
set c2xp_end [expr {[plate_x 8] + $unit + 0.76}]
set c2xn_start [expr {[plate_x 3] - 0.76}]
track $track(2,c2xp) [expr {$left_edge - $dip_inner - 0.21}] $c2xp_end
track $track(2,c2xn) $c2xn_start [expr {$right_edge + $dip_inner + 0.21}]

# Take each c2x track under its side buses in met2
foreach {net sign edge} [list c2xp -1 $left_edge c2xn 1 $right_edge] {
    set yc [middle $track(2,$net)]
    set inner [expr {$edge + $sign * $dip_inner}]
    set outer [expr {$edge + $sign * $dip_outer}]
    via via2 metal2 metal3 $inner $yc
    via via2 metal2 metal3 $outer $yc
    rect metal2 [expr {min($inner, $outer) - 0.21}] [lindex $track(2,$net) 0] [expr {max($inner, $outer) + 0.21}] [lindex $track(2,$net) 1]
}
track $track(2,c2xp) [expr {$left_edge - $port_end - 0.21}] [expr {$left_edge - $dip_outer + 0.21}]
track $track(2,c2xn) [expr {$right_edge + $dip_outer - 0.21}] [expr {$right_edge + $port_end + 0.21}]

# Draw the side buses
foreach x [list $ref_left [expr {$ref_right - 0.6}]] {
    rect metal3 $x [lindex $track(3,ref) 0] [expr {$x + 0.6}] [lindex $track(1,ref) 1]
}
rect metal3 $c2p_left [lindex $track(4,c2p) 0] [expr {$c2p_left + 0.6}] [lindex $track(0,c2p) 1]
rect metal3 [expr {$c2n_right - 0.6}] [lindex $track(4,c2n) 0] $c2n_right [lindex $track(0,c2n) 1]

# Bridge a plate to the nearer track
# The met3 bridge is 2 um wide at the middle of the plate's edge.
proc bridge {row column low_high up} {
    global unit
    set xc [expr {[plate_x $column] + $unit / 2.0}]
    if {$up} {
        rect metal3 [expr {$xc - 1}] [expr {[plate_y $row] + $unit + 0.1}] [expr {$xc + 1}] [expr {[lindex $low_high 0] + 0.1}]
    } else {
        rect metal3 [expr {$xc - 1}] [expr {[lindex $low_high 1] - 0.1}] [expr {$xc + 1}] [expr {[plate_y $row] - 0.1}]
    }
}

# Reach the farther track through met2
# The via sits on the strip side of the plate, 0.35 um clear of the MIM, and the met2 passes
# under the nearer track.
proc underpass {row column low_high up} {
    global unit unit_flip
    set x [plate_x $column]
    if {$unit_flip($row,$column)} {
        set xc [expr {$x - 0.55}]
    } else {
        set xc [expr {$x + $unit + 0.55}]
    }
    if {$up} {
        set yc [expr {[plate_y $row] + $unit - 0.4}]
    } else {
        set yc [expr {[plate_y $row] + 0.4}]
    }
    set yt [middle $low_high]
    via via2 metal2 metal3 $xc $yc
    via via2 metal2 metal3 $xc $yt
    rect metal2 [expr {$xc - 0.21}] [expr {min($yc, $yt) - 0.21}] [expr {$xc + 0.21}] [expr {max($yc, $yt) + 0.21}]
}

# Tie each bottom plate to its track
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 10} {incr column} {
        set net $bottom_net($unit_letter($row,$column))
        if {![info exists reach($row,$net)]} {
            error "cap_array: no track for $net in row $row"
        }
        set gap $reach($row,$net)
        set up [expr {$gap == $row - 1}]
        set low_high $track($gap,$net)
        # nearer track: the lower one for the row below the gap, the upper one for the row above
        set near 1
        foreach key [array names track "$gap,*"] {
            if {$key eq "$gap,$net"} { continue }
            set other $track($key)
            if {$up && [lindex $other 0] < [lindex $low_high 0]} { set near 0 }
            if {!$up && [lindex $other 0] > [lindex $low_high 0]} { set near 0 }
        }
        if {$near} {
            bridge $row $column $low_high $up
        } else {
            underpass $row $column $low_high $up
        }
    }
}

puts "cap_array: dummy ring"

# Tie each dummy's top plate to its own strip
for {set row 0} {$row <= 5} {incr row} {
    for {set column 0} {$column <= 11} {incr column} {
        if {$unit_letter($row,$column) ne "X"} { continue }
        set x [plate_x $column]
        set yc [expr {[plate_y $row] + $unit / 2.0}]
        if {$unit_flip($row,$column)} {
            rect metal4 [expr {$x - 1.64}] [expr {$yc - 1}] [expr {$x + 0.7}] [expr {$yc + 1}]
        } else {
            rect metal4 [expr {$x + $unit - 0.7}] [expr {$yc - 1}] [expr {$x + $unit + 1.64}] [expr {$yc + 1}]
        }
    }
}

# Join rows 0 and 5 in met3, across the gaps under the lanes
for {set column 0} {$column < 11} {incr column} {
    set x [plate_x $column]
    set next [plate_x [expr {$column + 1}]]
    set yc [expr {[plate_y 0] + $unit / 2.0}]
    rect metal3 [expr {$x + $unit + 1.5}] [expr {$yc - 1}] [expr {$next - 0.1}] [expr {$yc + 1}]
    set yc [expr {[plate_y 5] + $unit / 2.0}]
    rect metal3 [expr {$x + $unit + 0.1}] [expr {$yc - 1}] [expr {$next - 1.5}] [expr {$yc + 1}]
}

# Join columns 0 and 11 in met4 along their outer edges
# The bottom-plate tracks leave the array under these bars.
set bar_low [expr {[plate_y 5] - 0.14}]
set bar_high [expr {[plate_y 0] + $unit + 0.14}]
rect metal4 [expr {$left_edge - 1.64}] $bar_low [expr {$left_edge - 1.16}] $bar_high
rect metal4 [expr {$right_edge + 1.16}] $bar_low [expr {$right_edge + 1.64}] $bar_high
for {set row 0} {$row <= 5} {incr row} {
    set yc [expr {[plate_y $row] + $unit / 2.0}]
    if {!$unit_flip($row,0)} {
        rect metal4 [expr {$left_edge - 1.64}] [expr {$yc - 1}] [expr {$left_edge + 0.7}] [expr {$yc + 1}]
    }
    if {$unit_flip($row,11)} {
        rect metal4 [expr {$right_edge - 0.7}] [expr {$yc - 1}] [expr {$right_edge + 1.64}] [expr {$yc + 1}]
    }
}

# Tie the substrate to vss beside the top-left dummy
# The contacts step sideways, one level at a time, instead of stacking.
set tap_x [expr {$left_edge - 5.0}]
set tap_y [expr {[plate_y 0] + 2.6}]
proc square {layer xc yc half} {
    rect $layer [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}
square psubdiff $tap_x $tap_y 0.4
rect locali [expr {$tap_x - 0.4}] [expr {$tap_y - 0.4}] [expr {$tap_x + 1.4}] [expr {$tap_y + 0.4}]
rect metal1 [expr {$tap_x + 0.6}] [expr {$tap_y - 0.4}] [expr {$tap_x + 2.2}] [expr {$tap_y + 0.4}]
rect metal2 [expr {$tap_x + 1.4}] [expr {$tap_y - 0.4}] [expr {$tap_x + 3.0}] [expr {$tap_y + 0.4}]
rect metal3 [expr {$tap_x + 2.2}] [expr {$tap_y - 0.4}] [expr {$left_edge - 0.1}] [expr {$tap_y + 0.4}]
square psubdiffcont $tap_x $tap_y 0.15
square mcon [expr {$tap_x + 1.0}] $tap_y 0.15
square via1 [expr {$tap_x + 1.8}] $tap_y 0.15
square via2 [expr {$tap_x + 2.6}] $tap_y 0.15

puts "cap_array: ports"

# Label the ports on metal, in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $index
}
set middle_x [expr {([plate_x 0] + $right_edge) / 2.0}]
set middle_y [expr {[plate_y 2] - $row_gap / 2.0}]
pin vgp metal4 [expr {$middle_x - 1}] $top_bus_low [expr {$middle_x + 1}] $top_bus_high 1
pin vgn metal4 [expr {$middle_x - 1}] $bottom_bus_low [expr {$middle_x + 1}] $bottom_bus_high 2
pin c2p metal3 $c2p_left [expr {$middle_y - 1}] [expr {$c2p_left + 0.6}] [expr {$middle_y + 1}] 3
pin c2n metal3 [expr {$c2n_right - 0.6}] [expr {$middle_y - 1}] $c2n_right [expr {$middle_y + 1}] 4
pin c2xp metal3 [expr {$left_edge - $port_end - 0.21}] [lindex $track(2,c2xp) 0] [expr {$left_edge - $dip_outer - 0.21}] [lindex $track(2,c2xp) 1] 5
pin c2xn metal3 [expr {$right_edge + $dip_outer + 0.21}] [lindex $track(2,c2xn) 0] [expr {$right_edge + $port_end + 0.21}] [lindex $track(2,c2xn) 1] 6
pin ref metal3 $ref_left [expr {$middle_y - 1}] [expr {$ref_left + 0.6}] [expr {$middle_y + 1}] 7
pin vss metal4 [expr {$left_edge - 1.64}] [expr {$middle_y - 1}] [expr {$left_edge - 1.16}] [expr {$middle_y + 1}] 8

select top cell
puts "cap_array: [box values]"
writeall force
puts "cap_array: written"
