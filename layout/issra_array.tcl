# ISSRA 16 x 16 bitcell array

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set cell issra_array
set rows 16
set columns 16

# take the pitch and tracks as drawn in the bitcell
set width 4.83
set height 3.80
set bitlines {WBL 0.30 WBLB 2.84 RBL 4.37}
set wwl 0.55
set wwl_end 0.15
set rail 0.25
set vdda_rail 0.54

# put the far byte's WWL midway between WWL and RWL, 0.375 um from each
set far_track 1.125
set byte_columns 8

# open a gap between the two columns of each mirrored pair, whose read bitlines face each other
set pair_gap 1.00
set rwl_track 1.70
set rwlb_track 2.97
set wordlines [list WWL%d_0 $wwl WWL%d_1 $far_track RWL%d $rwl_track RWLB%d $rwlb_track]

source [file join [file dirname [info script]] draw.tcl]

# find a track's position from the lower edge of its row or column
proc place_track {offset pitch flipped} {
    return [expr {$flipped ? $pitch - $offset : $offset}]
}

# find the left edge of a column
proc column_x {column} {
    global width pair_gap
    return [expr {$column * $width + (($column + 1) / 2) * $pair_gap}]
}

# start the array cell and find the bitcell
file delete -force $out/$cell.mag
addpath $out
load issra_bitcell
load $cell

# place the cells, row 0 at the bottom next to the periphery
# Odd rows flip about their VDDA rail and odd columns about their side, so
# neighbours share rails, wells and taps.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        set y [expr {$row * $height}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell issra_bitcell
        identify xr${row}_c${column}
        if {$row % 2} { upsidedown }
        if {$column % 2} { sideways }
    }
}
select clear

# join the VSS rails on the left and the VDDA rails on the right
# The rails of alternate rows carry different supplies, so each strap meets only its own.
set array_width [column_x $columns]
set array_height [expr {$rows * $height}]

# fill each gap with the rails, n-well and read word lines that the cells carry to their edges
for {set column 1} {$column < $columns} {incr column 2} {
    set x1 [expr {[column_x $column] - $pair_gap}]
    set x2 [column_x $column]
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$row * $height}]
        if {$row % 2} {
            rect m1 $x1 [expr {$y - $vdda_rail}] $x2 [expr {$y + $vdda_rail}]
            # the cells' n-well covers the half of each row next to its VDDA rail
            rect nwell $x1 [expr {$y - $height / 2}] $x2 [expr {$y + $height / 2}]
        } else {
            rect m1 $x1 [expr {max(0, $y - $rail)}] $x2 [expr {min($array_height, $y + $rail)}]
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        foreach offset [list $rwl_track $rwlb_track] {
            set y [expr {$row * $height + [place_track $offset $height [expr {$row % 2}]]}]
            rect m3 $x1 [expr {$y - 0.10}] $x2 [expr {$y + 0.10}]
        }
    }
}
rect m1 -0.56 0 -0.30 $array_height
for {set row 0} {$row <= $rows} {incr row 2} {
    set y [expr {$row * $height}]
    rect m1 -0.56 [expr {max(0, $y - $rail)}] 0 [expr {min($array_height, $y + $rail)}]
}
set right [expr {$array_width + 0.30}]
rect m1 $right 0 [expr {$right + 0.26}] $array_height
for {set row 1} {$row < $rows} {incr row 2} {
    set y [expr {$row * $height}]
    rect m1 $array_width [expr {$y - $vdda_rail}] [expr {$right + 0.26}] [expr {$y + $vdda_rail}]
}

# route each row's two write word lines
# The near byte's WWL is cut between columns 7 and 8. The far byte's WWL passes over the near
# byte on a track of its own and jogs onto its cells at the start of column 8, 0.30 um clear
# of column 7's segment.
set near_end [expr {[column_x $byte_columns] - $wwl_end}]
set far_start [expr {[column_x $byte_columns] + $wwl_end}]
set jog_right [expr {$far_start + 0.20}]
for {set row 0} {$row < $rows} {incr row} {
    set flipped [expr {$row % 2}]
    set y [expr {$row * $height + [place_track $wwl $height $flipped]}]
    set far_y [expr {$row * $height + [place_track $far_track $height $flipped]}]
    rect m3 0 [expr {$y - 0.10}] $near_end [expr {$y + 0.10}]
    rect m3 $far_start [expr {$y - 0.10}] [expr {$array_width - $wwl_end}] [expr {$y + 0.10}]
    rect m3 0 [expr {$far_y - 0.10}] $jog_right [expr {$far_y + 0.10}]
    rect m3 $far_start [expr {min($y, $far_y) - 0.10}] $jog_right [expr {max($y, $far_y) + 0.10}]
}

# label the bitlines at the bottom edge, next to row 0
set index 1
foreach {name offset} $bitlines {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {[column_x $column] + [place_track $offset $width [expr {$column % 2}]]}]
        rect m2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] 0.20
        label_port $name$column m2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] 0.20 $index bidirectional signal
        incr index
    }
}

# label the word lines at the left edge, both bytes' WWL before RWL
foreach {pattern offset} $wordlines {
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $height + [place_track $offset $height [expr {$row % 2}]]}]
        rect m3 0 [expr {$y - 0.10}] 0.20 [expr {$y + 0.10}]
        label_port [format $pattern $row] m3 0 [expr {$y - 0.10}] 0.20 [expr {$y + 0.10}] $index input signal
        incr index
    }
}

# label the supplies on their straps
label_port VDDA m1 $right 0 [expr {$right + 0.26}] 0.26 $index inout power
incr index
label_port VSS m1 -0.56 0 -0.30 0.26 $index inout ground

# write the views
select top cell
cd $out
save $cell
gds write $cell
puts "issra_array: $rows x $columns cells, [format %.2f $array_width] x [format %.2f $array_height] um written to $out"
quit -noprompt
