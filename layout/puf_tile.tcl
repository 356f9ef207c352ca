# ============================================================================
# puf_tile.tcl   Layout of puf_cell and the 6 by 6 puf_tile
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# One row a matched pair, sizes as in ip/puf_cell.spice (w is the total
# width). Nets are drain, gate and source of the q-side device and of its
# qb-side twin, which is drawn as its mirror image across the cell axis.

set pairs {
    p1p2  pmos  0.3   2.4   1   {pq   rst   vddi}  {pqb  rst   vddi}
    p3p4  pmos  2.4   0.5   1   {q    qb    pq}    {qb   q     pqb}
    papb  pmos  0.15  0.13  1   {qn   q     vddi}  {qbn  qb    vddi}
    n1n4  nmos  0.15  0.3   1   {q    qb    vss}   {qb   q     vss}
    nanb  nmos  0.15  0.13  1   {qn   q     vss}   {qbn  qb    vss}
    n2n5  nmos  0.6   0.3   4   {q    q     nl}    {qb   qb    nlb}
    n3n6  nmos  1.0   0.3   1   {nl   rstd  vss}   {nlb  rstd  vss}
}

# bit-line gate, beyond the qb half
set singles {
    nt    nmos  0.15  0.13  1   {qbn  wl    bl}
    pt    pmos  0.15  0.13  1   {qbn  wlb   bl}
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Drains and sources of a device row are wired on Metal1 into a channel of
# horizontal Metal2 tracks on one side of the row, gates into a channel on
# the other side. Vertical Metal3 straps join a net's tracks. Tracks are
# listed from the devices outward, and - is an empty track.
#
# q and qb share their home track, each on its own half, so both see the same
# neighbours. Where one crosses into the other half it takes its own track
# (qx, qbx). Other qb-side nets share the track of their q-side twin, and
# every track is extended to the mirror image of its twin's, so both halves
# carry equal metal. The crossing tracks are in opposite order in the two
# gate channels, so that q lies next to wlb and qb next to wl. In the same
# order in both, qb carried 0.28 fF more than q, most of it to the word lines.

set channel(n_sd)    {q   nl  qn  bl}
set channel(n_gate)  {q   qx  qbx  -  wl   rstd}
set channel(p_gate)  {q   qbx  qx  -  wlb  rst}
set channel(p_sd)    {q   pq  qn  bl}
set twin             {q qb  qb q  qn qbn  qbn qn  pq pqb  pqb pq  nl nlb  nlb nl}
set strap            {q -0.45  qb 0.45  qn -1.05  qbn 1.05}
set full_width       {rst rstd wl wlb}

set pitch     0.48
set gap       0.3
set axis_gap  1.0
set rail      0.6
set to_rail   0.7
set to_row    0.5
set margin    1.6
set ties      {0.4 1.0}

set out build/layout
file mkdir $out/mag
addpath $out/mag
random seed 1

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    # The kit's via1_draw checks the box size in internal units.
    units internal
    sg13g2::via1_draw vert
    units microns
}

# Metal2 runs along the track, Metal3 along the strap.
proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Metal1 rail up to a Metal3 line, with the Metal2 landing at its minimum area.
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Rectangles of one layer in a saved cell, in um, sorted by x. The generator
# returns no contact positions, so they are read back from its cell.
proc mag_rects {path layer} {
    set found {}
    set current ""
    set stream [open $path]
    foreach line [split [read $stream] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $stream
    return [lsort -real -index 0 $found]
}

# ----------------------------------------------------------------------------
# Devices from the kit generator
# ----------------------------------------------------------------------------
# Gate contacts face the channel between the rows. Each device keeps its
# extent and its contact centres with their terminals (D, G, S).

proc device {name kind width length fingers} {
    global out extent terminals kinds
    load $name -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] [dict create \
        w [expr {$width / $fingers}] l $length nf $fingers m 1 guard 0 \
        topc [expr {$kind eq "nmos"}] botc [expr {$kind eq "pmos"}] \
        viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 0]]
    save $out/mag/$name.mag
    set kinds($name) $kind

    set contact [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    set terminals($name) {}
    set index 0
    foreach rectangle [mag_rects $out/mag/$name.mag $contact] {
        lassign $rectangle x1 y1 x2 y2
        lappend terminals($name) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {$index % 2 ? "S" : "D"}]]
        incr index
    }
    set gates [mag_rects $out/mag/$name.mag polycont]
    if {$index != $fingers + 1 || [llength $gates] != $fingers} {
        error "$name: $index diffusion and [llength $gates] gate contacts for $fingers fingers"
    }
    foreach rectangle $gates {
        lassign $rectangle x1 y1 x2 y2
        lappend terminals($name) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] G]
    }

    set extent($name) {1e9 1e9 -1e9 -1e9}
    foreach layer [list ndiff pdiff poly $contact polycont metal1] {
        foreach rectangle [mag_rects $out/mag/$name.mag $layer] {
            lassign $rectangle x1 y1 x2 y2
            lassign $extent($name) a b c d
            set extent($name) [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
}

foreach {pair kind width length fingers left right} $pairs {
    device puf_dev_$pair $kind $width $length $fingers
    lappend members($kind) puf_dev_$pair
}
foreach {name kind width length fingers nets} $singles {
    device puf_dev_$name $kind $width $length $fingers
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# q-side devices from the axis outward; the bit-line gate beyond the qb side.

set half 0
foreach kind {nmos pmos} {
    set edge [expr {-$axis_gap / 2.0}]
    foreach name $members($kind) {
        lassign $extent($name) x1 y1 x2 y2
        set place($name) [expr {$edge - $x2}]
        set edge [expr {$place($name) + $x1 - $gap}]
    }
    set half [expr {max($half, -$edge)}]
}
set bit_line 0
foreach name {puf_dev_nt puf_dev_pt} {
    lassign $extent($name) x1 y1 x2 y2
    set place($name) [expr {$half + $gap - $x1}]
    set bit_line [expr {max($bit_line, $place($name) + $x2 + 0.6)}]
}
set cell_left  [expr {-$half - $margin}]
set cell_right [expr {$bit_line + 0.6}]

proc reach {kind side} {
    global members extent
    set value 0
    foreach name [concat $members($kind) [expr {$kind eq "nmos" ? "puf_dev_nt" : "puf_dev_pt"}]] {
        lassign $extent($name) x1 y1 x2 y2
        set value [expr {max($value, $side eq "below" ? -$y1 : $y2)}]
    }
    return $value
}

proc tracks {name first step} {
    global channel track
    set y $first
    foreach net $channel($name) {
        set track($name,$net) $y
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}

set count    [llength $channel(n_sd)]
set top      [expr {$to_rail + $pitch * ($count - 1)}]
tracks n_sd $top -$pitch
set y(nmos)  [expr {$top + $to_row + [reach nmos below]}]
set top      [tracks n_gate [expr {$y(nmos) + [reach nmos above] + $to_row}] $pitch]
set well     [expr {$top + $pitch}]
set first    [expr {$top + 2 * $pitch + $pitch * ([llength $channel(p_gate)] - 1)}]
tracks p_gate $first -$pitch
set y(pmos)  [expr {$first + $to_row + [reach pmos below]}]
set top      [tracks p_sd [expr {$y(pmos) + [reach pmos above] + $to_row}] $pitch]
set height   [expr {$top + $to_rail}]

# ----------------------------------------------------------------------------
# puf_cell
# ----------------------------------------------------------------------------

load puf_cell -silent

proc lane {name_channel net x} {
    global channel twin
    if {$net in {q qb}} {
        return [expr {($net eq "q") == ($x < 0) ? "q" : "${net}x"}]
    }
    return [expr {$net in $channel($name_channel) ? $net : [dict get $twin $net]}]
}

# One device with its Metal1 to the rails or to a via on its track.
proc place_device {name x flip nets} {
    global kinds terminals y track channel twin height runs
    set kind $kinds($name)
    box values 0 0 0 0
    if {$flip} {
        getcell $name h child 0 0 parent [grid $x]um [grid $y($kind)]um
    } else {
        getcell $name child 0 0 parent [grid $x]um [grid $y($kind)]um
    }
    set sign [expr {$flip ? -1 : 1}]
    lassign $nets drain gate source
    foreach terminal $terminals($name) {
        lassign $terminal tx ty role
        set px [expr {$x + $sign * $tx}]
        set py [expr {$y($kind) + $ty}]
        set net [dict get [dict create D $drain G $gate S $source] $role]
        set half [expr {$role eq "G" ? 0.1 : 0.13}]
        set where [expr {$role eq "G" ? "gate" : "sd"}]
        set name_channel [expr {$kind eq "nmos" ? "n_$where" : "p_$where"}]
        if {$net eq "vss"} {
            rect m1 [expr {$px - $half}] 0 [expr {$px + $half}] $py
        } elseif {$net eq "vddi"} {
            rect m1 [expr {$px - $half}] $py [expr {$px + $half}] $height
        } else {
            set lane [lane $name_channel $net $px]
            set ty $track($name_channel,$lane)
            rect m1 [expr {$px - $half}] $py [expr {$px + $half}] $ty
            via1 $px $ty
            lappend runs($name_channel,$lane,$net) [list $px $ty]
        }
    }
}

foreach {pair kind width length fingers left right} $pairs {
    place_device puf_dev_$pair $place(puf_dev_$pair) 0 $left
    place_device puf_dev_$pair [expr {-$place(puf_dev_$pair)}] 1 $right
}
foreach {name kind width length fingers nets} $singles {
    place_device puf_dev_$name $place(puf_dev_$name) 0 $nets
}

# tracks, straps and the bit line
foreach key [array names runs] {
    lassign [split $key ,] name_channel lane net
    set xs [lmap point $runs($key) {lindex $point 0}]
    set lane_y($key) [lindex $runs($key) 0 1]
    if {[dict exists $strap $net]} {
        lappend xs [dict get $strap $net]
        lappend stops($net) $lane_y($key)
    }
    if {$net eq "bl"} {
        lappend xs $bit_line
        lappend stops(bl) $lane_y($key)
    }
    set span($key) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]]
    if {$net in $full_width} {
        set span($key) [list [expr {$cell_left + 0.15}] [expr {$cell_right - 0.15}]]
    }
}
foreach key [array names runs] {
    lassign [split $key ,] name_channel lane net
    lassign $span($key) x1 x2
    if {[dict exists $twin $net]} {
        set other [expr {$lane eq "qx" ? "qbx" : $lane eq "qbx" ? "qx" : $lane}]
        set mirror "$name_channel,$other,[dict get $twin $net]"
        if {[info exists span($mirror)]} {
            lassign $span($mirror) m1 m2
            set x1 [expr {min($x1, -$m2)}]
            set x2 [expr {max($x2, -$m1)}]
        }
    }
    rect m2 $x1 [expr {$lane_y($key) - 0.1}] $x2 [expr {$lane_y($key) + 0.1}]
}
foreach net [array names stops] {
    if {$net eq "bl"} {
        set x $bit_line
        rect m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    } else {
        set x [dict get $strap $net]
        set low [tcl::mathfunc::min {*}$stops($net)]
        set high [tcl::mathfunc::max {*}$stops($net)]
        rect m3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    }
    foreach ty $stops($net) {via2 $x $ty}
}

# rails with substrate and well taps
set r [expr {$rail / 2.0}]
rect m1 $cell_left -$r $cell_right $r
rect m1 $cell_left [expr {$height - $r}] $cell_right [expr {$height + $r}]
rect psd [expr {$cell_left + 0.3}] -0.15 [expr {$cell_right - 0.3}] 0.15
rect psc [expr {$cell_left + 0.4}] -0.08 [expr {$cell_right - 0.4}] 0.08
rect nwell $cell_left $well $cell_right [expr {$height + $r + 0.4}]
rect nsd [expr {$cell_left + 0.3}] [expr {$height - 0.15}] [expr {$cell_right - 0.3}] [expr {$height + 0.15}]
rect nsc [expr {$cell_left + 0.4}] [expr {$height - 0.08}] [expr {$cell_right - 0.4}] [expr {$height + 0.08}]

# ports in the schematic's order
set edge [expr {$cell_left + 0.2}]
pin vddi m1 $edge [expr {$height - 0.1}] [expr {$edge + 0.2}] [expr {$height + 0.1}] 1
pin vss  m1 $edge -0.1 [expr {$edge + 0.2}] 0.1 2
pin rst  m2 $edge [expr {$track(p_gate,rst) - 0.05}] [expr {$edge + 0.2}] [expr {$track(p_gate,rst) + 0.05}] 3
pin rstd m2 $edge [expr {$track(n_gate,rstd) - 0.05}] [expr {$edge + 0.2}] [expr {$track(n_gate,rstd) + 0.05}] 4
pin wl   m2 $edge [expr {$track(n_gate,wl) - 0.05}] [expr {$edge + 0.2}] [expr {$track(n_gate,wl) + 0.05}] 5
pin wlb  m2 $edge [expr {$track(p_gate,wlb) - 0.05}] [expr {$edge + 0.2}] [expr {$track(p_gate,wlb) + 0.05}] 6
pin bl   m3 [expr {$bit_line - 0.05}] [expr {$height / 2 - 0.1}] [expr {$bit_line + 0.05}] [expr {$height / 2 + 0.1}] 7
save $out/mag/puf_cell.mag

# ----------------------------------------------------------------------------
# puf_tile
# ----------------------------------------------------------------------------
# Grid rows 0 and 5 and columns 0 and 5 are the dummy ring. Odd rows are
# mirrored, so neighbouring rows share their rails.

set width [expr {$cell_right - $cell_left}]
proc tx {column x} {global width cell_left; expr {$column * $width - $cell_left + $x}}
proc ty {row y} {global height; expr {$row % 2 ? ($row + 1) * $height - $y : $row * $height + $y}}
proc active {row column} {expr {$row >= 1 && $row <= 4 && $column >= 1 && $column <= 4}}

load puf_tile -silent
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        box values 0 0 0 0
        if {$row % 2} {
            getcell puf_cell v child 0 0 parent [grid [tx $column 0]]um [grid [ty $row 0]]um
        } else {
            getcell puf_cell child 0 0 parent [grid [tx $column 0]]um [grid [ty $row 0]]um
        }
    }
}

# row lines between neighbouring active cells
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column < 4} {incr column} {
        foreach {name_channel net} {p_gate rst n_gate rstd n_gate wl p_gate wlb} {
            set ty [ty $row $track($name_channel,$net)]
            rect m2 [tx $column [expr {$cell_right - 0.3}]] [expr {$ty - 0.1}] [tx [expr {$column + 1}] [expr {$cell_left + 0.3}]] [expr {$ty + 0.1}]
        }
    }
}

# Ring cells hold rst, rstd and wlb at vddi and wl at vss. In the side
# columns one Metal3 line each runs the full height and also joins the rails.
lassign $ties tie_high tie_low
foreach column {0 5} {
    set xh [tx $column [expr {$cell_left + $tie_high}]]
    set xl [tx $column [expr {$cell_left + $tie_low}]]
    rect m3 [expr {$xh - 0.1}] 0 [expr {$xh + 0.1}] [expr {6 * $height}]
    rect m3 [expr {$xl - 0.1}] 0 [expr {$xl + 0.1}] [expr {6 * $height}]
    for {set row 0} {$row < 6} {incr row} {
        foreach {name_channel net} {p_gate rst n_gate rstd p_gate wlb} {via2 $xh [ty $row $track($name_channel,$net)]}
        via2 $xl [ty $row $track(n_gate,wl)]
    }
    for {set level 0} {$level <= 6} {incr level} {
        set x [expr {$level % 2 ? $xh : $xl}]
        stack $x [expr {$level * $height}]
    }
}
foreach row {0 5} {
    for {set column 1} {$column <= 4} {incr column} {
        set xh [tx $column [expr {$cell_left + $tie_high}]]
        set xl [tx $column [expr {$cell_left + $tie_low}]]
        set levels [lmap {name_channel net} {p_gate rst n_gate rstd p_gate wlb} {ty $row $track($name_channel,$net)}]
        set rail_y [ty $row $height]
        set far [tcl::mathfunc::[expr {$row % 2 ? "max" : "min"}] {*}$levels]
        rect m3 [expr {$xh - 0.1}] $far [expr {$xh + 0.1}] $rail_y
        foreach level $levels {via2 $xh $level}
        stack $xh $rail_y
        set level [ty $row $track(n_gate,wl)]
        rect m3 [expr {$xl - 0.1}] $level [expr {$xl + 0.1}] [ty $row 0]
        via2 $xl $level
        stack $xl [ty $row 0]
    }
}

# rst and rstd spines over the first active column
foreach {x name_channel net} [list $tie_high p_gate rst $tie_low n_gate rstd] {
    set xs [tx 1 [expr {$cell_left + $x}]]
    set levels [lmap row {1 2 3 4} {ty $row $track($name_channel,$net)}]
    rect m3 [expr {$xs - 0.1}] [expr {[tcl::mathfunc::min {*}$levels]}] [expr {$xs + 0.1}] [expr {[tcl::mathfunc::max {*}$levels]}]
    foreach level $levels {via2 $xs $level}
    set spine($net) $xs
}

# ports in the schematic's order
set index 1
foreach {name x} [list vddi [tx 0 [expr {$cell_left + $tie_high}]] vss [tx 0 [expr {$cell_left + $tie_low}]]] {
    pin $name m3 [expr {$x - 0.05}] [expr {2.5 * $height}] [expr {$x + 0.05}] [expr {2.5 * $height + 0.2}] $index
    incr index
}
foreach net {rst rstd} {
    set level [ty 2 $track([expr {$net eq "rst" ? "p_gate" : "n_gate"}],$net)]
    pin $net m3 [expr {$spine($net) - 0.05}] [expr {$level + 0.2}] [expr {$spine($net) + 0.05}] [expr {$level + 0.4}] $index
    incr index
}
foreach {net name_channel} {wl n_gate wlb p_gate} {
    for {set row 1} {$row <= 4} {incr row} {
        set level [ty $row $track($name_channel,$net)]
        set x [tx 1 [expr {$cell_left + 2.0}]]
        pin $net[expr {$row - 1}] m2 $x [expr {$level - 0.05}] [expr {$x + 0.2}] [expr {$level + 0.05}] $index
        incr index
    }
}
for {set column 1} {$column <= 4} {incr column} {
    set x [tx $column $bit_line]
    pin bl[expr {$column - 1}] m3 [expr {$x - 0.05}] [expr {0.5 * $height}] [expr {$x + 0.05}] [expr {0.5 * $height + 0.2}] $index
    incr index
}
save $out/mag/puf_tile.mag

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

foreach top {puf_cell puf_tile} {
    load $top
    gds write $out/$top.gds
}
puts [format "puf_cell %.2f by %.2f um, puf_tile %.2f by %.2f um" $width $height [expr {6 * $width}] [expr {6 * $height}]]
quit -noprompt
