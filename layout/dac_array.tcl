# Main DAC unit array, drawn with the kit's device generators (make layout)

set out build/layout
file mkdir $out
drc off

# generated devices
# Magic's w is the finger width, so w 10 nf 2 is the schematic's W = 20, nf = 2. A gate contact
# on top only leaves the bottom edge free for the source straps to the tap below.
set fet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 10 l 12 nf 2 guard 0 topc 1 botc 0]
set resistors [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 42.2 nx 5 guard 0]

cellname create dac_array
load dac_array

# the device cell about its origin, in um
set source_x 12.29
set strip_half 0.115
set diffusion_bottom -5.155
set gate_bar {5.005 5.335}
set finger_x 6.145
set pad_end 12.125

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y {height 0.26}} {
    set half [expr {$height / 2.0}]
    box values [expr {$x - 0.13}]um [expr {$y - $half}]um [expr {$x + 0.13}]um [expr {$y + $half}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.2}]um [expr {$y - 0.15}]um [expr {$x + 0.2}]um [expr {$y + 0.15}]um
    sky130::via2_draw
}

# substrate tap, 0.6 um across
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.2}] [expr {$yc - 0.165}] [expr {$x2 - 0.2}] [expr {$yc + 0.165}]
        rect mcon [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]
        rect m1 [expr {$x1 + 0.1}] [expr {$yc - 0.25}] [expr {$x2 - 0.1}] [expr {$yc + 0.25}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$xc - 0.085}] [expr {$y1 + 0.3}] [expr {$xc + 0.085}] [expr {$y2 - 0.3}]
        rect li [expr {$xc - 0.165}] [expr {$y1 + 0.2}] [expr {$xc + 0.165}] [expr {$y2 - 0.2}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.3}] [expr {$xc + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$xc - 0.25}] [expr {$y1 + 0.1}] [expr {$xc + 0.25}] [expr {$y2 - 0.1}]
    }
}

# floor plan
# Six columns and six rows of devices: the core is columns and rows 1 to 4, the rest are dummies.
# Rows sit on a 12 um pitch with a tap row under each, so every device sees the same tap and
# gate-bar neighbours.
set column_x0 21.0
set column_pitch 26.0
set row_y0 6.255
set row_pitch 12.0
set tap_offset -5.955
set width 188.1
set height 72.6
set inner_tap_x 175.5
set mesh_left 8.05
set mesh_right 164.45
set resistor_x 181.8
set resistor_y 37.33
set resistor_pitch 1.89

proc column_x {column} {
    global column_x0 column_pitch
    return [expr {$column_x0 + $column * $column_pitch}]
}

proc row_y {row} {
    global row_y0 row_pitch
    return [expr {$row_y0 + $row * $row_pitch}]
}

# Core placement, top row first. Each unit's upper device (kA) and lower device (kB) sit at
# mirror points about the centre, as do the reference's RA and RB, so every stack has its
# centroid on the centre. Every core row holds two upper and two lower devices.
set core {
    {4B 3B 2A 1A}
    {7A 6A RB 5B}
    {5A RA 6B 7B}
    {1B 2B 3A 4A}
}

proc device_at {row column} {
    global core
    if {$row < 1 || $row > 4 || $column < 1 || $column > 4} {
        return D
    }
    return [lindex $core [expr {4 - $row}] [expr {$column - 1}]]
}

# centroid check
foreach stack {1 2 3 4 5 6 7 R} {
    set sum_row 0
    set sum_column 0
    foreach row {1 2 3 4} {
        foreach column {1 2 3 4} {
            if {[string index [device_at $row $column] 0] eq $stack} {
                incr sum_row $row
                incr sum_column $column
            }
        }
    }
    if {$sum_row != 5 || $sum_column != 5} {
        error "stack $stack is off the centre"
    }
}

# drain and source nets of a core device
proc device_nets {name} {
    set stack [string index $name 0]
    set half [string index $name 1]
    if {$stack eq "R"} {
        set top DREF
        set middle SREF
    } else {
        set top U$stack
        set middle US$stack
    }
    if {$half eq "A"} {
        return [list $top $middle]
    }
    return [list $middle VSS]
}

proc instance_name {name} {
    set stack [string index $name 0]
    set half [string index $name 1]
    if {$stack eq "R"} {
        return [expr {$half eq "A" ? "MR1" : "MR2"}]
    }
    return MU$stack$half
}

# metal-3 lines joining the rows: unit outputs at the left, the other nets at the right
set line_x [dict create]
for {set unit 1} {$unit <= 7} {incr unit} {
    dict set line_x U$unit [expr {1.5 + ($unit - 1)}]
    dict set line_x US$unit [expr {165.0 + ($unit - 1)}]
}
dict set line_x SREF 172.0
dict set line_x DREF 173.0
dict set line_x IREF 174.0

# devices
set dummy 0
for {set row 0} {$row <= 5} {incr row} {
    for {set column 0} {$column <= 5} {incr column} {
        set name [device_at $row $column]
        box values [column_x $column]um [row_y $row]um [column_x $column]um [row_y $row]um
        getcell $fet child 0 0
        if {$name eq "D"} {
            identify MD[incr dummy]
        } else {
            identify [instance_name $name]
        }
    }
}

# tap rows and ring
for {set row 0} {$row <= 6} {incr row} {
    set y [expr {[row_y $row] + $tap_offset}]
    set right [expr {$row == 0 || $row == 6 ? $width : $inner_tap_x + 0.6}]
    tap 0 [expr {$y - 0.3}] $right [expr {$y + 0.3}]
}
tap 0 0 0.6 $height
tap $inner_tap_x 0 [expr {$inner_tap_x + 0.6}] $height
tap [expr {$width - 0.6}] 0 $width $height

# VSS return
# Only the lower devices return current, each at its own point of the array, so a drop along
# VSS would not cancel as a gradient does. Each tap row carries metal 2 with a via under every
# strip of every device, and a metal-3 mesh over the array ties the rows together.
for {set row 0} {$row <= 6} {incr row} {
    set y [expr {[row_y $row] + $tap_offset}]
    set right [expr {$row == 0 || $row == 6 ? $width - 0.05 : $inner_tap_x + 0.55}]
    rect m2 0.05 [expr {$y - 0.35}] $right [expr {$y + 0.35}]
    via1 0.3 $y
    via1 [expr {$right - 0.25}] $y
    for {set column 0} {$column <= 5} {incr column} {
        set x [column_x $column]
        foreach offset [list -$source_x 0 $source_x] {
            via1 [expr {$x + $offset}] $y
        }
        via2 [expr {$x - $finger_x}] $y
        via2 [expr {$x + $finger_x}] $y
    }
    rect m3 $mesh_left [expr {max($y - 0.9, 0)}] $mesh_right [expr {min($y + 0.9, $height)}]
}
set stripes [list [expr {$mesh_left + 0.75}] [expr {$mesh_right - 0.75}]]
for {set column 1} {$column <= 5} {incr column} {
    lappend stripes [expr {[column_x $column] - $column_pitch / 2.0}]
}
foreach x $stripes {
    rect m3 [expr {$x - 0.75}] 0 [expr {$x + 0.75}] $height
}

# dummies: every terminal to the taps
for {set row 0} {$row <= 5} {incr row} {
    for {set column 0} {$column <= 5} {incr column} {
        if {[device_at $row $column] ne "D"} continue
        set x [column_x $column]
        set y [row_y $row]
        foreach strip [list -$source_x 0 $source_x] {
            rect m1 [expr {$x + $strip - $strip_half}] [expr {$y + $tap_offset}] \
                [expr {$x + $strip + $strip_half}] [expr {$y + $diffusion_bottom + 0.1}]
        }
        rect m1 [expr {$x - $pad_end}] [expr {$y + [lindex $gate_bar 0]}] \
            [expr {$x + $pad_end}] [expr {$y + $row_pitch + $tap_offset}]
    }
}

# Core rows: a gate bar in metal 1 joins every finger of the row, with a metal-2 bus over it
# to IREF. Drains and sources go up to metal-2 tracks over the diffusion, one track a net.
set track_y {-4.25 -2.75 -1.25 0.25 1.75 3.25}
set line_span [dict create]
for {set row 1} {$row <= 4} {incr row} {
    set y [row_y $row]
    set bar_bottom [expr {$y + [lindex $gate_bar 0]}]
    set bar_top [expr {$y + [lindex $gate_bar 1]}]
    set bus_y [expr {($bar_bottom + $bar_top) / 2.0}]
    rect m1 [expr {[column_x 1] - $pad_end}] $bar_bottom [expr {[column_x 4] + $pad_end}] $bar_top
    rect m2 [expr {[column_x 1] - $pad_end}] [expr {$bus_y - 0.25}] \
        [expr {[dict get $line_x IREF] + 0.3}] [expr {$bus_y + 0.25}]
    for {set column 1} {$column <= 4} {incr column} {
        via1 [expr {[column_x $column] - $finger_x}] $bus_y
        via1 [expr {[column_x $column] + $finger_x}] $bus_y
    }
    via2 [dict get $line_x IREF] $bus_y
    dict lappend line_span IREF $bus_y

    # one track for each drain and source net of the row, with its vias
    set slot [dict create]
    set vias [dict create]
    for {set column 1} {$column <= 4} {incr column} {
        set name [device_at $row $column]
        set x [column_x $column]
        lassign [device_nets $name] drain source
        dict set slot $drain [dict size $slot]
        dict lappend vias $drain $x
        if {$source eq "VSS"} {
            foreach strip [list -$source_x $source_x] {
                rect m1 [expr {$x + $strip - $strip_half}] [expr {$y + $tap_offset}] \
                    [expr {$x + $strip + $strip_half}] [expr {$y + $diffusion_bottom + 0.1}]
            }
        } else {
            dict set slot $source [dict size $slot]
            dict lappend vias $source [expr {$x - $source_x}] [expr {$x + $source_x}]
        }
    }
    dict for {net index} $slot {
        set ty [expr {$y + [lindex $track_y $index]}]
        set xs [lsort -real [dict get $vias $net]]
        set line [dict get $line_x $net]
        set left [expr {min([lindex $xs 0], $line) - 0.3}]
        set right [expr {max([lindex $xs end], $line) + 0.3}]
        rect m2 $left [expr {$ty - 0.4}] $right [expr {$ty + 0.4}]
        foreach x $xs {
            via1 $x $ty 0.6
        }
        via2 $line $ty
        dict lappend line_span $net $ty
    }
}

# level-shift resistors, R1 nearest the array, joined in series at alternate ends
box values ${resistor_x}um ${resistor_y}um ${resistor_x}um ${resistor_y}um
getcell $resistors child 0 0
identify R1_5
set resistor_top [expr {$resistor_y + 22.1}]
set resistor_bottom [expr {$resistor_y - 22.1}]
proc resistor_x {index} {
    global resistor_x resistor_pitch
    return [expr {$resistor_x + ($index - 3) * $resistor_pitch}]
}
foreach {first y} [list 1 $resistor_bottom 2 $resistor_top 3 $resistor_bottom 4 $resistor_top] {
    rect m1 [resistor_x $first] [expr {$y - 0.7}] [resistor_x [expr {$first + 1}]] [expr {$y + 0.7}]
}

# IREF on to R1, DREF from R5
set iref_y [expr {[row_y 4] + ([lindex $gate_bar 0] + [lindex $gate_bar 1]) / 2.0}]
rect m2 [dict get $line_x IREF] [expr {$iref_y - 0.25}] [expr {[resistor_x 1] + 0.3}] [expr {$iref_y + 0.25}]
via1 [resistor_x 1] $iref_y
rect m2 [expr {[dict get $line_x DREF] - 0.3}] [expr {$resistor_bottom - 0.25}] \
    [expr {[resistor_x 5] + 0.3}] [expr {$resistor_bottom + 0.25}]
via1 [resistor_x 5] $resistor_bottom
via2 [dict get $line_x DREF] $resistor_bottom
dict lappend line_span DREF $resistor_bottom

# lines; the ports run up to the top edge
dict for {net spans} $line_span {
    set x [dict get $line_x $net]
    set bottom [expr {[tcl::mathfunc::min {*}$spans] - 0.3}]
    set top [expr {[tcl::mathfunc::max {*}$spans] + 0.3}]
    if {$net eq "IREF" || [string match {U[1-7]} $net]} {
        set top $height
    }
    rect m3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $top
}

# ports
set index 0
foreach net {VSS IREF U1 U2 U3 U4 U5 U6 U7} {
    if {$net eq "VSS"} {
        set x [column_x 2.5]
        box values [expr {$x - 0.5}]um [expr {$height - 0.5}]um [expr {$x + 0.5}]um ${height}um
        label VSS c m3
    } else {
        set x [dict get $line_x $net]
        box values [expr {$x - 0.25}]um [expr {$height - 0.5}]um [expr {$x + 0.25}]um ${height}um
        label $net c m3
    }
    port make [incr index]
}

gds write $out/dac_array.gds
quit -noprompt
