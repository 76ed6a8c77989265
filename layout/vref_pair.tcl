# ------------------------------------------------------------------------------------------------
# vref_pair.tcl
# Core pair P1 and P2 in common centroid with dummies
# ------------------------------------------------------------------------------------------------

# Units in um, Magic's internal grid is 5 nm
units internal
snap internal
proc internal {um} { return [expr {round($um * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}
proc via {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    sky130::via1_draw
}

# Unit device and its drawn edges, relative to the gate centre
set width        10
set length       8
set half_x       [expr {$length / 2.0}]
set half_y       [expr {$width / 2.0}]
set ring_x       4.715
set ring_y       5.83
set well_x       4.98
set well_y       6.095

# Pitch leaves the n-well spacing of 1.27 um between units of A and C
set pitch_x      11.25
set pitch_y      13.5
set tap_gap      0.5
set stripe       0.46

# One unit a character, top row first: 1 = P1 (A), 2 = P2 (C), d = dummy.
# Dummies have gate, source and drain tied to C and sit in C's well.
set pattern {
    ddddddd
    d2222dd
    d22122d
    d22122d
    dd2222d
    ddddddd
}
set rows    [llength $pattern]
set columns [string length [lindex $pattern 0]]
proc unit {i j} { return [string index [lindex $::pattern end-$j] $i] }
proc net {i j} { if {[unit $i $j] eq "1"} { return a } else { return c } }
proc unit_x {i} { return [expr {$i * $::pitch_x}] }
proc unit_y {j} { return [expr {$j * $::pitch_y}] }

# Centroid check
foreach kind {1 2} count {2 16} {
    set found 0
    set sum_x 0
    set sum_y 0
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {[unit $i $j] eq $kind} { incr found; incr sum_x $i; incr sum_y $j }
        }
    }
    if {$found != $count || 2 * $sum_x != $count * ($columns - 1) \
            || 2 * $sum_y != $count * ($rows - 1)} {
        error "P$kind: $found units, centroid off the centre"
    }
}

# Unit from the kit's generator, metal1 on its well ring.
# The top and bottom ring contacts stop at 90 % because full rows come within mcon spacing of
# the side rows at the corners.
load vref_pair_unit -silent
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    [list w $width l $length viagl 100 viagr 100 viagt 90 viagb 90]]

# Array
load vref_pair -silent
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [internal [unit_x $i]]
        set y [internal [unit_y $j]]
        box values $x $y $x $y
        getcell vref_pair_unit child 0 0 parent $x $y
    }
}

# Gate to drain, source to well, in every unit
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [unit_x $i]
        set y [unit_y $j]
        rect metal1 [expr {$x - $half_x - 0.26}] [expr {$y - $half_y - 0.435}] \
            [expr {$x - $half_x + 0.2}] [expr {$y + $half_y + 0.435}]
        rect metal1 [expr {$x + $half_x + 0.03}] [expr {$y - $half_y + 0.1}] \
            [expr {$x + $ring_x}] [expr {$y + $half_y - 0.1}]
        if {[unit $i $j] eq "d"} {
            rect metal1 [expr {$x - $ring_x}] [expr {$y - $half_y + 0.1}] \
                [expr {$x - $half_x - 0.03}] [expr {$y + $half_y - 0.1}]
        }
    }
}

# Wells and rings of one net joined across the gaps
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [unit_x $i]
        set y [unit_y $j]
        if {$i + 1 < $columns && [net $i $j] eq [net [expr {$i + 1}] $j]} {
            set next [unit_x [expr {$i + 1}]]
            rect nwell [expr {$x + $well_x}] [expr {$y - $well_y}] \
                [expr {$next - $well_x}] [expr {$y + $well_y}]
            rect metal1 [expr {$x + $ring_x}] [expr {$y - 3.0}] \
                [expr {$next - $ring_x}] [expr {$y + 3.0}]
        }
        if {$j + 1 < $rows && [net $i $j] eq [net $i [expr {$j + 1}]]} {
            set next [unit_y [expr {$j + 1}]]
            rect nwell [expr {$x - $well_x}] [expr {$y + $well_y}] \
                [expr {$x + $well_x}] [expr {$next - $well_y}]
            rect metal1 [expr {$x - 3.0}] [expr {$y + $ring_y}] \
                [expr {$x + 3.0}] [expr {$next - $ring_y}]
        }
        if {$i + 1 < $columns && $j + 1 < $rows} {
            set corner [list [net $i $j] [net [expr {$i + 1}] $j] [net $i [expr {$j + 1}]] \
                [net [expr {$i + 1}] [expr {$j + 1}]]]
            if {[lsort -unique $corner] eq "c"} {
                rect nwell [expr {$x + $well_x}] [expr {$y + $well_y}] \
                    [expr {[unit_x [expr {$i + 1}]] - $well_x}] \
                    [expr {[unit_y [expr {$j + 1}]] - $well_y}]
            }
        }
    }
}

# Substrate ring to vss
set left   [expr {-$well_x - $tap_gap - 0.085}]
set right  [expr {[unit_x [expr {$columns - 1}]] + $well_x + $tap_gap + 0.085}]
set bottom [expr {-$well_y - $tap_gap - 0.085}]
set top    [expr {[unit_y [expr {$rows - 1}]] + $well_y + $tap_gap + 0.085}]
set centre_x [expr {($left + $right) / 2}]
set centre_y [expr {($bottom + $top) / 2}]
box values [internal $centre_x] [internal $centre_y] [internal $centre_x] [internal $centre_y]
sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub \
    viagl 90 viagr 90 viagt 90 viagb 90}]

# Gates and drains to vss on metal2, one stripe a column
for {set i 0} {$i < $columns} {incr i} {
    set x1 [expr {[unit_x $i] - $half_x - 0.26}]
    set x2 [expr {$x1 + $stripe}]
    set used 0
    for {set j 0} {$j < $rows} {incr j} {
        if {[unit $i $j] in {1 2}} {
            set y [unit_y $j]
            via $x1 [expr {$y - 4.5}] $x2 [expr {$y + 4.5}]
            set used 1
        }
    }
    if {$used} {
        rect metal2 $x1 [expr {$bottom - 0.18}] $x2 [expr {$top + 0.18}]
        via $x1 [expr {$bottom - 0.13}] $x2 [expr {$bottom + 0.13}]
        via $x1 [expr {$top - 0.13}] $x2 [expr {$top + 0.13}]
    }
}

# Sources of P1 to port a, dummy column to port c, on metal2 past the ring
foreach i [list [expr {($columns - 1) / 2}] 0] net {a c} {
    set x1 [expr {[unit_x $i] + $half_x + 0.1}]
    set x2 [expr {$x1 + $stripe}]
    for {set j 0} {$j < $rows} {incr j} {
        if {[net $i $j] eq $net} {
            set y [unit_y $j]
            via $x1 [expr {$y - 4.5}] $x2 [expr {$y + 4.5}]
        }
    }
    rect metal2 $x1 [expr {$bottom - 0.6}] $x2 [expr {$top + 0.6}]
    box values [internal $x1] [internal [expr {$top + 0.2}]] \
        [internal $x2] [internal [expr {$top + 0.6}]]
    label $net c metal2
    port make
}

# Port vss on the ring
box values [internal [expr {$left - 0.085}]] [internal [expr {$centre_y - 0.5}]] \
    [internal [expr {$left + 0.085}]] [internal [expr {$centre_y + 0.5}]]
label vss c metal1
port make

select top cell
gds write vref_pair.gds
quit -noprompt
