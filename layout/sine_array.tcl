# sine_array: common-centroid nfet unit array of the sine generator, written to build/layout

set out build/layout/sine_array.gds

# unit and pitch
# Columns sit 17.8 um apart to leave room for a substrate tap between them,
# because no ndiff may lie 15 um or more from a p-tap (LU.2).
set unit_w 16.58
set unit_h 4.88
set pitch_x 17.8
set pitch_y 5.4
set columns 9
set rows 29

# groups, units and drain nets
set groups {
    idiode 100
    b0 10 b1 19 b2 18 b3 16 b4 14 b5 11 b6 8 b7 4
    itap 50
    istbp 5 istbn 5
}
set nets [concat iin [dict keys $groups]]
set ports {vss iin idiode b0 b1 b2 b3 b4 b5 b6 b7 itap istbp istbn}

# odd groups
# An odd group keeps its centroid by a triangle of three units about the
# centre; the twelve cells together are point symmetric.
set triples {
    b1    {{-2 0} {1 1} {1 -1}}
    b5    {{2 0} {-1 1} {-1 -1}}
    istbp {{0 -2} {2 1} {-2 1}}
    istbn {{0 2} {2 -1} {-2 -1}}
}

proc key {x y} { return "$x,$y" }

# assignment table
# Cells are offsets from the centre cell, which stays a dummy. The upper half
# is taken in order of distance from the centre and dealt out to the groups in
# proportion to their pairs, and each cell's mirror through the centre gets
# the same group.
set half_x [expr {($columns - 1) / 2}]
set half_y [expr {($rows - 1) / 2}]
array set owner {}
set pairs {}
dict for {group count} $groups {
    set odd 0
    if {[dict exists $triples $group]} {
        foreach cell [dict get $triples $group] {
            set owner([key {*}$cell]) $group
        }
        set odd 3
    }
    dict set pairs $group [expr {($count - $odd) / 2}]
}

set free {}
for {set y 0} {$y <= $half_y} {incr y} {
    for {set x -$half_x} {$x <= $half_x} {incr x} {
        if {$y == 0 && $x <= 0} continue
        if {[info exists owner([key $x $y])]} continue
        set distance [expr {hypot($x * $pitch_x, $y * $pitch_y)}]
        lappend free [list $distance [expr {atan2($y, $x)}] $x $y]
    }
}
set free [lsort -real -index 1 $free]
set free [lsort -real -index 0 $free]

set dealt [dict map {group count} $pairs { expr 0 }]
foreach cell $free {
    lassign $cell distance angle x y
    set best ""
    dict for {group count} $pairs {
        set taken [dict get $dealt $group]
        if {$taken >= $count} continue
        set share [expr {($taken + 0.5) / $count}]
        if {$best eq "" || $share < $best_share} {
            set best $group
            set best_share $share
        }
    }
    dict incr dealt $best
    set owner([key $x $y]) $best
    set owner([key [expr {-$x}] [expr {-$y}]]) $best
}

# drawing helpers, in um from the array origin
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    pad m1 $x $y 0.4
    pad m2 $x $y 0.4
    pad via1 $x $y 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.5
    pad m3 $x $y 0.5
    pad via2 $x $y 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.5
    pad m4 $x $y 0.5
    pad via3 $x $y 0.32
}

# unit cell from the kit's generator
cellname create sine_array
load sine_array
units internal
snap internal
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 unit_0 w 4 l 16 nf 1 m 1 \
    guard 0 topc 1 botc 1 full_metal 1
set unit [instance list celldef unit_0]
select cell unit_0
delete

# unit landmarks from its lower left corner
set source_x 0.145
set drain_x 16.435
set source_y 1.5
set drain_y 3.3
set gate_y 4.715

# one m3 track per net over every column
set track_x {}
foreach net $nets {
    dict set track_x $net [expr {$unit_w / 2 + [lsearch $nets $net] - 6}]
}

# units and dummies
# The ring of dummies adds a column at each side and a row at top and bottom.
# A dummy gets m1 over the whole unit, which ties gate, drain and source to
# the row's source strap.
array set used {}
for {set row 0} {$row < $rows + 2} {incr row} {
    for {set column 0} {$column < $columns + 2} {incr column} {
        set x0 [expr {$column * $pitch_x}]
        set y0 [expr {$row * $pitch_y}]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        getcell $unit

        set net ""
        set key [key [expr {$column - 1 - $half_x}] [expr {$row - 1 - $half_y}]]
        if {[info exists owner($key)]} { set net $owner($key) }

        via1 [expr {$x0 + $source_x}] [expr {$y0 + $source_y}]
        if {$net eq ""} {
            rect m1 [expr {$x0 + 0.03}] [expr {$y0 + 0.05}] \
                [expr {$x0 + $unit_w - 0.03}] [expr {$y0 + $unit_h - 0.05}]
            continue
        }

        set x [expr {$x0 + [dict get $track_x $net]}]
        via1 [expr {$x0 + $drain_x}] [expr {$y0 + $drain_y}]
        rect m2 [expr {$x - 0.25}] [expr {$y0 + $drain_y - 0.2}] \
            [expr {$x0 + $drain_x + 0.2}] [expr {$y0 + $drain_y + 0.2}]
        via2 $x [expr {$y0 + $drain_y}]

        set x [expr {$x0 + [dict get $track_x iin]}]
        via1 $x [expr {$y0 + $gate_y}]
        via2 $x [expr {$y0 + $gate_y}]

        set used($column,$net) 1
        set used($column,iin) 1
    }
}

# source straps, one m2 line along each row
set left -1.6
set right [expr {($columns + 2) * $pitch_x - $pitch_x + $unit_w + 1.6}]
set top [expr {($rows + 2) * $pitch_y - $pitch_y + $unit_h + 1.6}]
set bottom -1.6
for {set row 0} {$row < $rows + 2} {incr row} {
    set y [expr {$row * $pitch_y + $source_y}]
    rect m2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    via1 $left $y
    via1 $right $y
}

# substrate ring on vss
# The kit's guard ring gets mcon on its left and right sides only, where m1
# is widened for the source straps. Mcon on all four sides clashes at the
# corners (mcon.2).
set ring [dict merge $sky130::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub
    full_metal 1 viagl 100 viagr 100
}]
box values [expr {($left + $right) / 2}]um [expr {($bottom + $top) / 2}]um \
    [expr {($left + $right) / 2}]um [expr {($bottom + $top) / 2}]um
sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] $ring
rect m1 [expr {$left - 0.2}] [expr {$bottom - 0.2}] [expr {$left + 0.2}] [expr {$top + 0.2}]
rect m1 [expr {$right - 0.2}] [expr {$bottom - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]

# substrate taps between columns, joined to the ring at both ends
for {set column 1} {$column < $columns + 2} {incr column} {
    set x [expr {$column * $pitch_x - ($pitch_x - $unit_w) / 2}]
    rect psd [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] $top
    rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    rect psc [expr {$x - 0.085}] [expr {$bottom + 0.5}] [expr {$x + 0.085}] [expr {$top - 0.5}]
}

# gate and drain tracks, joined by m4 buses over the top rows
set track_bottom 0.0
set track_top [expr {($rows + 1) * $pitch_y + $unit_h}]
foreach net $nets {
    set bus_y [expr {$track_top - 0.6 - [lsearch $nets $net]}]
    set first ""
    for {set column 0} {$column < $columns + 2} {incr column} {
        if {![info exists used($column,$net)]} continue
        set x [expr {$column * $pitch_x + [dict get $track_x $net]}]
        rect m3 [expr {$x - 0.2}] $track_bottom [expr {$x + 0.2}] $track_top
        via3 $x $bus_y
        if {$first eq ""} { set first $x }
        set last $x
    }
    rect m4 [expr {$first - 1.25}] [expr {$bus_y - 0.25}] [expr {$last + 0.25}] [expr {$bus_y + 0.25}]
    set x [expr {$first - 0.75}]
    box values ${x}um ${bus_y}um ${x}um ${bus_y}um
    label $net c metal4
    port make [expr {[lsearch $ports $net] + 1}]
}

# vss on a tab outside the ring
set x [expr {$left - 0.6}]
rect m1 [expr {$x - 0.2}] -0.2 [expr {$left - 0.2}] 0.2
box values ${x}um 0um ${x}um 0um
label vss c metal1
port make 1

file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt
