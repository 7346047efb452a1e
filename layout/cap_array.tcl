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
# The column gap keeps a lane clear of the bottom-plate strip on either side. The row
# gap holds two bottom-plate tracks, each 1.34 um from the MIM edges, because Magic's
# capm.11 flags any other met3 edge closer than that, even one on the plate's own net.
set unit 7.53
set column_gap 4.70
set row_gap 3.98
set lane_width 0.60
set pitch_x [expr {$unit + $column_gap}]
set pitch_y [expr {$unit + $row_gap}]

# Map, row 0 on top
#   A = C2P (vgp, c2p), B = C2N (vgn, c2n), C = CrefP (vgp, ref), D = CrefN (vgn, ref), X = dummy
set map {
    XXXXXXXXX
    XCDABADCX
    XDCBABCDX
    XDCBABCDX
    XCDABADCX
    XXXXXXXXX
}
array set top_net {A vgp B vgn C vgp D vgn X vss}

# Lower-left corner of a unit's MIM plate
proc plate_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc plate_y {row} { global pitch_y; return [expr {(5 - $row) * $pitch_y}] }

# Centre of the lane in the gap right of a column
proc lane_x {column} {
    global unit column_gap
    return [expr {[plate_x $column] + $unit + $column_gap / 2.0}]
}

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

# Orientation of each unit
# No reflection of the map sends vgp units onto vgn units, so the two nets cannot be mirror
# images. vgp lanes lie in the even gaps (left of columns 1, 3, 5, 7) and vgn lanes in the odd
# ones. A generated unit carries its bottom-plate strip on the right, and a flipped unit on the
# left, so that every top plate faces its own lane and every strip faces a lane of the other
# net. The four vgp lanes then pass eight ref strips and six c2n strips, the four vgn lanes
# eight ref strips and six c2p strips, and one lane of each net runs beside a dummy column.
proc flipped {row column letter} {
    global top_net
    if {$row == 0} { return 0 }
    if {$row == 5} { return 1 }
    if {$column == 0 || $column == 8} { return [expr {$row == 2 || $row == 3}] }
    set odd [expr {$column % 2}]
    if {$top_net($letter) eq "vgp"} { return [expr {!$odd}] }
    return $odd
}

# Place the units
set row 0
foreach line $map {
    for {set column 0} {$column < 9} {incr column} {
        set letter [string index $line $column]
        set flip [flipped $row $column $letter]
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
set half_lane [expr {$lane_width / 2.0}]
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 7} {incr column} {
        set x [plate_x $column]
        set yc [expr {[plate_y $row] + $unit / 2.0}]
        if {$unit_flip($row,$column)} {
            rect metal4 [expr {$x + $unit - 0.7}] [expr {$yc - 1}] [expr {[lane_x $column] + $half_lane}] [expr {$yc + 1}]
        } else {
            rect metal4 [expr {[lane_x [expr {$column - 1}]] - $half_lane}] [expr {$yc - 1}] [expr {$x + 0.7}] [expr {$yc + 1}]
        }
    }
}

# Draw the lanes and the two buses
# vgp lanes run from the bottom edge of row 4 to the bus above row 0, and vgn lanes from the
# top edge of row 1 to the bus below row 5, so every lane has the same length.
set top_bus_low [expr {[plate_y 0] + $unit + 0.8}]
set top_bus_high [expr {$top_bus_low + 1.2}]
set bottom_bus_high [expr {[plate_y 5] - 0.8}]
set bottom_bus_low [expr {$bottom_bus_high - 1.2}]
for {set gap 0} {$gap < 8} {incr gap} {
    set xc [lane_x $gap]
    if {$gap % 2 == 0} {
        rect metal4 [expr {$xc - $half_lane}] [expr {[plate_y 4] - 0.2}] [expr {$xc + $half_lane}] $top_bus_high
    } else {
        rect metal4 [expr {$xc - $half_lane}] $bottom_bus_low [expr {$xc + $half_lane}] [expr {[plate_y 1] + $unit + 0.2}]
    }
}
rect metal4 [expr {[lane_x 0] - $half_lane}] $top_bus_low [expr {[lane_x 6] + $half_lane}] $top_bus_high
rect metal4 [expr {[lane_x 1] - $half_lane}] $bottom_bus_low [expr {[lane_x 7] + $half_lane}] $bottom_bus_high

puts "cap_array: bottom plates"

# Track heights in each row gap, below the row named
proc upper_track {row} { return [list [expr {[plate_y $row] - 1.84}] [expr {[plate_y $row] - 1.34}]] }
proc lower_track {row} { return [list [expr {[plate_y $row] - 2.64}] [expr {[plate_y $row] - 2.14}]] }

# Track ends
# c2p leaves on the left and c2n on the right, each on a bus inside the ref bus. Every track
# runs across the whole array, so both nets' lanes cross the same tracks.
set left_edge [plate_x 0]
set right_edge [expr {[plate_x 8] + $unit}]
set ref_left [expr {$left_edge - 3.8}]
set ref_right [expr {$right_edge + 3.8}]
set c2p_left [expr {$left_edge - 2.8}]
set c2n_right [expr {$right_edge + 2.8}]
set short_left [expr {$left_edge - 1.8}]
set short_right [expr {$right_edge + 1.8}]

proc track {low_high x1 x2} {
    rect metal3 $x1 [lindex $low_high 0] $x2 [lindex $low_high 1]
}

set track_ref_top [lower_track 0]
set track_c2p_top [upper_track 1]
set track_c2n_top [lower_track 1]
set track_ref_middle [list [lindex [lower_track 2] 0] [lindex [upper_track 2] 1]]
set track_c2n_bottom [upper_track 3]
set track_c2p_bottom [lower_track 3]
set track_ref_bottom [upper_track 4]

track $track_ref_top $ref_left $ref_right
track $track_ref_bottom $ref_left $ref_right
track $track_ref_middle $short_left $short_right
track $track_c2p_top $c2p_left $short_right
track $track_c2p_bottom $c2p_left $short_right
track $track_c2n_top $short_left $c2n_right
track $track_c2n_bottom $short_left $c2n_right

# Draw the side buses
rect metal3 $ref_left [lindex $track_ref_bottom 0] [expr {$ref_left + 0.6}] [lindex $track_ref_top 1]
rect metal3 [expr {$ref_right - 0.6}] [lindex $track_ref_bottom 0] $ref_right [lindex $track_ref_top 1]
rect metal3 $c2p_left [lindex $track_c2p_bottom 0] [expr {$c2p_left + 0.6}] [lindex $track_c2p_top 1]
rect metal3 [expr {$c2n_right - 0.6}] [lindex $track_c2n_bottom 0] $c2n_right [lindex $track_c2n_top 1]

# Take the middle ref track under the c2p and c2n buses
set middle_y [expr {([lindex $track_ref_middle 0] + [lindex $track_ref_middle 1]) / 2.0}]
foreach {near far} [list [expr {$short_left + 0.25}] [expr {$ref_left + 0.3}] \
                         [expr {$short_right - 0.25}] [expr {$ref_right - 0.3}]] {
    via via2 metal2 metal3 $near $middle_y
    via via2 metal2 metal3 $far $middle_y
    rect metal2 [expr {min($near, $far) - 0.21}] [expr {$middle_y - 0.21}] [expr {max($near, $far) + 0.21}] [expr {$middle_y + 0.21}]
}

# Tie each bottom plate to the track beside it
proc bridge_up {row column low_high} {
    global unit
    set xc [expr {[plate_x $column] + $unit / 2.0}]
    rect metal3 [expr {$xc - 1}] [expr {[plate_y $row] + $unit + 0.1}] [expr {$xc + 1}] [expr {[lindex $low_high 0] + 0.1}]
}
proc bridge_down {row column low_high} {
    global unit
    set xc [expr {[plate_x $column] + $unit / 2.0}]
    rect metal3 [expr {$xc - 1}] [expr {[lindex $low_high 1] - 0.1}] [expr {$xc + 1}] [expr {[plate_y $row] - 0.1}]
}
foreach column {1 2 6 7} {
    bridge_up 1 $column $track_ref_top
    bridge_down 2 $column $track_ref_middle
    bridge_up 3 $column $track_ref_middle
    bridge_down 4 $column $track_ref_bottom
}
foreach column {3 5} {
    bridge_down 1 $column $track_c2p_top
    bridge_up 2 $column $track_c2n_top
    bridge_down 3 $column $track_c2n_bottom
    bridge_up 4 $column $track_c2p_bottom
}

# Reach the far track from the column-4 units through met2
# The via sits on the strip side of the plate, 0.35 um clear of the MIM.
proc underpass {row column low_high from_top} {
    global unit unit_flip
    set x [plate_x $column]
    if {$unit_flip($row,$column)} {
        set xc [expr {$x - 0.55}]
    } else {
        set xc [expr {$x + $unit + 0.55}]
    }
    if {$from_top} {
        set yc [expr {[plate_y $row] + $unit - 0.4}]
    } else {
        set yc [expr {[plate_y $row] + 0.4}]
    }
    set yt [expr {([lindex $low_high 0] + [lindex $low_high 1]) / 2.0}]
    via via2 metal2 metal3 $xc $yc
    via via2 metal2 metal3 $xc $yt
    rect metal2 [expr {$xc - 0.21}] [expr {min($yc, $yt) - 0.21}] [expr {$xc + 0.21}] [expr {max($yc, $yt) + 0.21}]
}
underpass 1 4 $track_c2n_top 0
underpass 2 4 $track_c2p_top 1
underpass 3 4 $track_c2p_bottom 0
underpass 4 4 $track_c2n_bottom 1

puts "cap_array: dummy ring"

# Tie each dummy's top plate to its own strip
for {set row 0} {$row <= 5} {incr row} {
    for {set column 0} {$column <= 8} {incr column} {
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
for {set column 0} {$column < 8} {incr column} {
    set x [plate_x $column]
    set next [plate_x [expr {$column + 1}]]
    set yc [expr {[plate_y 0] + $unit / 2.0}]
    rect metal3 [expr {$x + $unit + 1.5}] [expr {$yc - 1}] [expr {$next - 0.1}] [expr {$yc + 1}]
    set yc [expr {[plate_y 5] + $unit / 2.0}]
    rect metal3 [expr {$x + $unit + 0.1}] [expr {$yc - 1}] [expr {$next - 1.5}] [expr {$yc + 1}]
}

# Join columns 0 and 8 in met4 along their outer edges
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
    if {$unit_flip($row,8)} {
        rect metal4 [expr {$right_edge - 0.7}] [expr {$yc - 1}] [expr {$right_edge + 1.64}] [expr {$yc + 1}]
    }
}

# Tie the substrate to vss beside the top-left dummy
# The contacts step sideways, one level at a time, instead of stacking.
set tap_x $ref_left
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
set middle_x [expr {([lane_x 0] + [lane_x 7]) / 2.0}]
pin vgp metal4 [expr {$middle_x - 1}] $top_bus_low [expr {$middle_x + 1}] $top_bus_high 1
pin vgn metal4 [expr {$middle_x - 1}] $bottom_bus_low [expr {$middle_x + 1}] $bottom_bus_high 2
set c2p_y [expr {([lindex $track_c2p_top 1] + [lindex $track_c2p_bottom 0]) / 2.0}]
pin c2p metal3 $c2p_left [expr {$c2p_y - 1}] [expr {$c2p_left + 0.6}] [expr {$c2p_y + 1}] 3
pin c2n metal3 [expr {$c2n_right - 0.6}] [expr {$c2p_y - 1}] $c2n_right [expr {$c2p_y + 1}] 4
set ref_y [expr {[plate_y 1] + $unit / 2.0}]
pin ref metal3 $ref_left [expr {$ref_y - 1}] [expr {$ref_left + 0.6}] [expr {$ref_y + 1}] 5
pin vss metal4 [expr {$left_edge - 1.64}] [expr {$c2p_y - 1}] [expr {$left_edge - 1.16}] [expr {$c2p_y + 1}] 6

select top cell
puts "cap_array: [box values]"
writeall force
puts "cap_array: written"
