# ==============================================================================
# cdac_array.tcl    Magic layout of one side's capacitor array
# ==============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac_array.tcl

set place_file layout/cdac_array.place
set out_dir    build/layout

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------
set pitch        7.5
set half         2.5
set plate_edge   3.55
set strap_left   1.9
set track_first -2.475
set track_pitch  0.45
set track_half   0.15
set via_half     0.14
set via_x       -3.16
set bus_first   -96.0
set bus_pitch    1.2
set bus_half     0.3
set metal_width  18.4
set metal_height 16.4
set metal_rim    1.0
set metal_gap    2.0

set port_order {top b8 b7 b6 b5 b4 b3 b2 b1 b0 bt t8_2 t8_1 t8_0 t7_2 t7_1 t7_0 g8 g7 vss}
set bus_order {vss b8 b7 b6 b5 b4 b3 b2 b1 b0 bt g8 g7 t8_2 t8_1 t8_0 t7_2 t7_1 t7_0}

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via2_at {x y} {
    global via_half
    rect via2 [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------
set pieces {}
set handle [open $place_file]
while {[gets $handle line] >= 0} {
    if {[string match "#*" [string trim $line]] || [string trim $line] eq ""} continue
    lappend pieces $line
}
close $handle

set span 0
foreach piece $pieces {
    lassign $piece column row net side
    set span [expr {max($span, abs($column), abs($row))}]
}

units internal
snap internal
load cdac_array -silent
select top cell
erase *

# ------------------------------------------------------------------------------
# Units: bottom plate with its via2 tab, capm, contacts
# ------------------------------------------------------------------------------
# Every bottom plate fills its slot but for a 0.4 um slit, so that the plates
# shield the met2 tracks and the straps' channel crossings. A smaller piece
# sits in the top right corner of a full plate, under the strap.
array set row_nets {}
array set reach {}
foreach piece $pieces {
    lassign $piece column row net side
    set x [expr {$column * $pitch}]
    set y [expr {$row * $pitch}]

    rect m3 [expr {$x - $plate_edge}] [expr {$y - $plate_edge}] \
        [expr {$x + $plate_edge}] [expr {$y + $plate_edge}]
    rect mimcap [expr {$x + $half - $side}] [expr {$y + $half - $side}] \
        [expr {$x + $half}] [expr {$y + $half}]

    if {$net eq "vss"} {
        # dummy: top plate tied to its own bottom plate, clear of the strap
        rect mimcc [expr {$x - $half + 0.08}] [expr {$y - $half + 0.08}] \
            [expr {$x + 0.42}] [expr {$y + $half - 0.08}]
        rect m4 [expr {$x - 3.4}] [expr {$y - $half}] [expr {$x + 0.5}] [expr {$y + $half}]
        rect via3 [expr {$x - 3.37}] [expr {$y + 2.05}] [expr {$x - 3.05}] [expr {$y + 2.37}]
    } else {
        rect mimcc [expr {max($x + $strap_left + 0.08, $x + $half - $side + 0.08)}] \
            [expr {$y + $half - $side + 0.08}] [expr {$x + $half - 0.08}] [expr {$y + $half - 0.08}]
        if {![info exists lowest($column)] || $row < $lowest($column)} { set lowest($column) $row }
        if {![info exists highest($column)] || $row > $highest($column)} { set highest($column) $row }
    }

    if {![info exists row_nets($row)] || [lsearch $row_nets($row) $net] < 0} {
        lappend row_nets($row) $net
    }
    set key $row,$net
    if {![info exists reach($key)] || $x > $reach($key)} { set reach($key) $x }
    lappend units($key) $x
}

# ------------------------------------------------------------------------------
# Bottom-plate tracks on met2 under each row, and their buses
# ------------------------------------------------------------------------------
set bus_low  [expr {-$span * $pitch - $plate_edge}]
set bus_high [expr { $span * $pitch + $plate_edge}]
foreach net $bus_order {
    set index [lsearch $bus_order $net]
    set bus_x($net) [expr {$bus_first - $index * $bus_pitch}]
    rect m3 [expr {$bus_x($net) - $bus_half}] $bus_low [expr {$bus_x($net) + $bus_half}] $bus_high
    box values [um [expr {$bus_x($net) - $bus_half}]] [um [expr {$bus_high - 1.0}]] \
        [um [expr {$bus_x($net) + $bus_half}]] [um $bus_high]
    label $net c m3
    port make [expr {[lsearch $port_order $net] + 1}]
}

foreach row [array names row_nets] {
    set y0 [expr {$row * $pitch}]
    set nets [lsort -command {apply {{a b} {
        global bus_order
        expr {[lsearch $bus_order $a] - [lsearch $bus_order $b]}
    }}} $row_nets($row)]
    if {[llength $nets] > 12} { error "row $row needs [llength $nets] tracks" }
    set track 0
    foreach net $nets {
        set y [expr {$y0 + $track_first + $track * $track_pitch}]
        rect m2 [expr {$bus_x($net) - 0.3}] [expr {$y - $track_half}] \
            [expr {$reach($row,$net) + $via_x + 0.3}] [expr {$y + $track_half}]
        via2_at $bus_x($net) $y
        foreach x $units($row,$net) { via2_at [expr {$x + $via_x}] $y }
        incr track
    }
}

# ------------------------------------------------------------------------------
# Top plate: met4 straps over the active columns, joined over the dummy ring
# ------------------------------------------------------------------------------
# Each strap spans its column's active pieces alone and rises to met5 to cross
# the dummies above them, because met4 over a dummy couples the top plate to vss.
# The bar runs along the middle of the ring's upper row, so that it couples to
# the dummies on vss and not to the substrate. The straps under the gain units
# go on across the ring to a met5 feed over the g plates' met3.
set active     [expr {$span - 1}]
set bar_low    [expr {$span * $pitch - 0.8}]
set bar_high   [expr {$bar_low + 1.6}]
set feed_low   [expr {$span * $pitch + $plate_edge + 0.3}]
set feed_high  [expr {$feed_low + 1.6}]
set g8_x       [expr {-$active * $pitch + 2.5}]
set g7_x       [expr {$g8_x + $metal_width + $metal_gap}]
set feed_left  [expr {$g8_x - 1.4}]
set feed_right [expr {$g7_x + $metal_width + 1.4}]
for {set column -$active} {$column <= $active} {incr column} {
    set x [expr {$column * $pitch}]
    set low  [expr {$lowest($column) * $pitch - $plate_edge}]
    set high [expr {$highest($column) * $pitch + $plate_edge}]
    set strap_top $bar_high
    if {$x + 1.1 >= $feed_left && $x + 2.7 <= $feed_right} { set strap_top $feed_high }
    rect m4 [expr {$x + $strap_left}] $low [expr {$x + $half}] $high
    rect m4 [expr {$x + 1.3}] [expr {$high - 1.2}] [expr {$x + $half}] $high
    rect via4 [expr {$x + 1.3}] [expr {$high - 1.2}] [expr {$x + $half}] $high
    rect m5 [expr {$x + 1.1}] [expr {$high - 1.32}] [expr {$x + 2.7}] $strap_top
}
rect m5 [expr {-$active * $pitch + 1.1}] $bar_low [expr {$active * $pitch + 2.7}] $bar_high
rect m5 $feed_left $feed_low $feed_right $feed_high

# port label on the bar, clear of the dummies' met4
box values [um 0.0] [um [expr {$bar_low + 0.1}]] [um 1.4] [um [expr {$bar_high - 0.1}]]
label top c m5
port make 1

# ------------------------------------------------------------------------------
# Gain-unit metal plates above the ring
# ------------------------------------------------------------------------------
# The met4 top plate lies between a met3 and a met5 plate on the g net, both
# larger on every side, so that it sees only its gain unit. The plates sit
# clear of every capm because their capacitance must not follow the MIM corner.
set plate_base  [expr {$bus_high + 0.45}]
set shield_low  [expr {$feed_low + 3.2}]
set inner_low   [expr {$shield_low + $metal_rim}]
set inner_high  [expr {$inner_low + $metal_height}]
set island_low  [expr {$inner_high + 0.5}]
set island_high [expr {$island_low + 1.4}]
set plate_high  [expr {$island_high + 0.3}]

proc metal_plate {x0} {
    global metal_width metal_rim plate_base shield_low inner_low inner_high
    global island_low island_high plate_high feed_low
    set x1 [expr {$x0 + $metal_width}]
    set left [expr {$x0 + $metal_rim}]
    set right [expr {$x1 - $metal_rim}]
    set middle [expr {($x0 + $x1) / 2}]

    # g plates and the via stack that joins them
    rect m3 $x0 $plate_base $x1 $plate_high
    rect m5 $x0 $shield_low $x1 $plate_high
    rect m4 $left $island_low $right $island_high
    rect via3 [expr {$left + 0.3}] [expr {$island_low + 0.5}] \
        [expr {$middle - 0.5}] [expr {$island_high - 0.5}]
    rect via4 [expr {$middle + 0.5}] [expr {$island_low + 0.11}] \
        [expr {$right - 0.3}] [expr {$island_high - 0.11}]

    # top plate, joined to the feed
    rect m4 $left $inner_low $right $inner_high
    rect m4 [expr {$middle - 0.7}] $plate_base [expr {$middle + 0.7}] $inner_low
    rect via4 [expr {$middle - 0.59}] [expr {$feed_low + 0.15}] \
        [expr {$middle + 0.59}] [expr {$feed_low + 1.33}]
}

metal_plate $g8_x
metal_plate $g7_x

# g8 leaves its bus along the plates' base and g7 above the g8 plate, so the routes never cross
rect m3 [expr {$bus_x(g8) - $bus_half}] $bus_high [expr {$bus_x(g8) + $bus_half}] \
    [expr {$plate_base + 0.6}]
rect m3 [expr {$bus_x(g8) - $bus_half}] $plate_base $g8_x [expr {$plate_base + 0.6}]
set route_low [expr {$plate_high + 0.4}]
rect m3 [expr {$bus_x(g7) - $bus_half}] $bus_high [expr {$bus_x(g7) + $bus_half}] \
    [expr {$route_low + 0.6}]
rect m3 [expr {$bus_x(g7) - $bus_half}] $route_low [expr {$g7_x + 1.0}] [expr {$route_low + 0.6}]
rect m3 $g7_x $plate_high [expr {$g7_x + 1.0}] $route_low

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
file mkdir $out_dir
gds write $out_dir/cdac_array.gds
save $out_dir/cdac_array.mag
quit -noprompt
