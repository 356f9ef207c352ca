# ============================================================================
# puf_tile.tcl   Hand-placed layout of puf_cell and puf_tile
# ============================================================================

set out build/layout
file mkdir $out/mag
addpath $out/mag
random seed 1

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

proc microns {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {return $number}
    if {[regexp {^([0-9.eE+-]+)n$} $value -> number]} {return [expr {$number / 1000.0}]}
    return [expr {$value * 1e6}]
}

# A device drawn as parallel instances (mn2a, mn2b, ...) is one device of
# their summed fingers; all its fingers must be alike.
set stream [open ip/puf_cell.spice]
foreach line [split [read $stream] "\n"] {
    if {![regexp {^x(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_([np]mos)\s+(.*)$} $line -> name kind parameters]} continue
    regexp {^(.*\d)[a-z]$} $name -> name
    set fingers 1
    foreach item $parameters {
        lassign [split $item =] key value
        switch $key {
            w  {set width [microns $value]}
            l  {set length [microns $value]}
            ng {set fingers $value}
        }
    }
    if {[info exists size($name)]} {
        lassign $size($name) kind_before width_before length_before fingers_before
        if {$length_before != $length || abs($width_before / $fingers_before - $width / $fingers) > 1e-6} {
            error "$name: parallel instances of unlike fingers"
        }
        set width [expr {$width + $width_before}]
        set fingers [expr {$fingers + $fingers_before}]
    }
    set size($name) [list $kind $width $length $fingers]
}
close $stream

# q-half device, its qb-half twin and the side of its gate contact. On the
# q half nt and pt are the dummy pair, of the bit-line gate's size.
set devices {
    n1  mn1  mn4  none
    n2  mn2  mn5  none
    n3  mn3  mn6  none
    na  mna  mnb  none
    nt  mnt  mnt  bottom
    p3  mp3  mp4  none
    pa  mpa  mpb  none
    pt  mpt  mpt  top
    p1  mp1  mp2  bottom
}

# Storage-node input of the buffer drawn on the q half and on the qb half
set buffer_input {q qb}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Wire along x or along y, 0.26 wide unless given
proc hwire {layer x1 x2 y {half 0.13}} {rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc vwire {layer x y1 y2 {half 0.13}} {rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}

# The kit's via1_draw checks the box size in internal units. A vertical via
# has its Metal1 long in y, a horizontal one in x.
proc via1 {x y {direction vert}} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    units internal
    sg13g2::via1_draw $direction
    units microns
}

# Via1 on a narrow contact, its Metal1 at the minimum area
proc landing {x y} {
    via1 $x $y vert
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Via1 on a generator's gate pad, widened along the pad to the minimum area
proc pad_via {x y} {
    via1 $x $y horz
    rect m1 [expr {$x - 0.225}] [expr {$y - 0.105}] [expr {$x + 0.225}] [expr {$y + 0.105}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Metal1 up to Metal3 at one point; the Metal2 island is drawn at its
# minimum area.
proc stack {x y {direction horz}} {
    via1 $x $y $direction
    via2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal1 up to Metal4, with the Metal2 and Metal3 islands at minimum area
proc tower {x y} {
    stack $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Rectangles of one layer in a saved cell, in um, sorted by x
proc mag_rects {path layer} {
    set found {}
    set current ""
    set scale 100.0
    set stream [open $path]
    foreach line [split [read $stream] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {100.0 * $denominator / $numerator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 / $scale}] [expr {$y1 / $scale}] [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
        }
    }
    close $stream
    return [lsort -real -index 0 $found]
}

proc bounds {rectangles} {
    set result {1e9 1e9 -1e9 -1e9}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        lassign $result a b c d
        set result [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Devices from the kit generator
# ----------------------------------------------------------------------------
# Each device keeps its contact columns, channels and gate pads in its own
# frame, sorted by x.

proc device {name kind width length fingers gate} {
    global out contacts channels pads diffusion polygon
    load puf_dev_$name -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] [dict create \
        w [expr {$width / $fingers}] l $length nf $fingers m 1 guard 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 0]]
    save $out/mag/puf_dev_$name.mag
    set path $out/mag/puf_dev_$name.mag
    set prefix [string index $kind 0]
    set contacts($name) [lmap r [mag_rects $path ${prefix}diffc] {
        lassign $r x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2}] $y1 $y2
    }]
    set channels($name) [lmap r [mag_rects $path $kind] {
        lassign $r x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2}] $x1 $x2 $y1 $y2
    }]
    set pads($name) [lmap r [mag_rects $path polycont] {
        lassign $r x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2}] $y1 $y2
    }]
    set diffusion($name) [bounds [concat [mag_rects $path ${prefix}diff] [mag_rects $path ${prefix}diffc]]]
    set polygon($name) [bounds [mag_rects $path poly]]
    if {[llength $contacts($name)] != $fingers + 1} {
        error "$name: [llength $contacts($name)] contact columns for $fingers fingers"
    }
}

foreach {name left right gate} $devices {
    if {[lrange $size($left) 1 end] ne [lrange $size($right) 1 end]} {
        error "$left and $right differ: $size($left) against $size($right)"
    }
    if {$name ne "n2"} {device $name {*}$size($left) $gate}
}

# The diode load is folded into two rows whose gates run through as one
# poly line; the upper row takes the odd finger.
lassign $size(mn2) kind width length fingers
if {$fingers < 2} {error "mn2: the folded load needs two fingers or more"}
set lower [expr {$fingers / 2}]
device n2 $kind [expr {$width * $lower / $fingers}] $length $lower none
device n2u $kind [expr {$width * ($fingers - $lower) / $fingers}] $length [expr {$fingers - $lower}] none

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# u is the distance from the cell axis; a device is placed by the u of its
# first contact (nearest the axis) and the y of the bottom of its diffusion.

proc place {name u y} {
    global first bottom contacts diffusion
    set first($name) $u
    set bottom($name) $y
}

# contact k: u, y of its centre, bottom and top
proc contact {name k} {
    global first bottom contacts diffusion
    lassign [lindex $contacts($name) $k] x y1 y2
    set shift [expr {$bottom($name) - [lindex $diffusion($name) 1]}]
    list [expr {$first($name) + $x - [lindex $contacts($name) 0 0]}] \
         [expr {$shift + ($y1 + $y2) / 2}] [expr {$shift + $y1}] [expr {$shift + $y2}]
}

# gate k: u of its centre, its half length, bottom and top of its channel
proc gate {name k} {
    global first bottom contacts diffusion channels
    lassign [lindex $channels($name) $k] x x1 x2 y1 y2
    set shift [expr {$bottom($name) - [lindex $diffusion($name) 1]}]
    list [expr {$first($name) + $x - [lindex $contacts($name) 0 0]}] [expr {($x2 - $x1) / 2}] \
         [expr {$shift + $y1}] [expr {$shift + $y2}]
}

# gate pad k: u, y of its centre
proc pad {name k} {
    global first bottom contacts diffusion pads
    lassign [lindex $pads($name) $k] x y1 y2
    set shift [expr {$bottom($name) - [lindex $diffusion($name) 1]}]
    list [expr {$first($name) + $x - [lindex $contacts($name) 0 0]}] [expr {$shift + ($y1 + $y2) / 2}]
}

# u of the diffusion edges, y of the diffusion top and of the poly ends
proc inner {name} {global first contacts diffusion; expr {$first($name) - [lindex $contacts($name) 0 0] + [lindex $diffusion($name) 0]}}
proc outer {name} {global first contacts diffusion; expr {$first($name) - [lindex $contacts($name) 0 0] + [lindex $diffusion($name) 2]}}
proc top {name} {global bottom diffusion; expr {$bottom($name) + [lindex $diffusion($name) 3] - [lindex $diffusion($name) 1]}}
proc offset {name} {global contacts diffusion; expr {[lindex $contacts($name) 0 0] - [lindex $diffusion($name) 0]}}
proc poly_top {name} {global bottom diffusion polygon; expr {$bottom($name) + [lindex $polygon($name) 3] - [lindex $diffusion($name) 1]}}
proc poly_bottom {name} {global bottom diffusion polygon; expr {$bottom($name) + [lindex $polygon($name) 1] - [lindex $diffusion($name) 1]}}
proc pad_reach {name side} {
    global pads diffusion
    set values [lmap p $pads($name) {expr {$side eq "top" ? [lindex $p 2] - [lindex $diffusion($name) 3] : [lindex $diffusion($name) 1] - [lindex $p 1]}}]
    expr {[llength $values] ? [tcl::mathfunc::max {*}$values] : 0}
}

set space   0.3
set axis    0.3
set rail    0.3
set level   0.45

# Columns
# The storage-node spine runs over the first contact of N1, N2 and P3.
set spine [expr {$axis + max([offset n1], [offset n2], [offset n2u], [offset p3])}]
place n1 $spine 0
place n2 $spine 0
place n2u $spine 0
place p3 $spine 0
place n3 [expr {max([outer n2], [outer n2u]) + $space + [offset n3]}] 0

# The buffer gates line up so that one poly strip joins them.
place na 0 0
place pa 0 0
set gate_na [lindex [gate na 0] 0]
set gate_pa [lindex [gate pa 0] 0]
set buffer_gate [expr {max([outer n1] + $space - [inner na] + $gate_na, [outer p3] + $space - [inner pa] + $gate_pa, $spine + 1.6)}]
place na [expr {$buffer_gate - $gate_na}] 0
place pa [expr {$buffer_gate - $gate_pa}] 0
place nt 0 0
place pt 0 0
set pass_first [expr {max([outer na] + $space - [inner nt], [outer pa] + $space - [inner pt])}]
place nt $pass_first 0
place pt $pass_first 0
place p1 [expr {[outer p3] + $space + [offset p1]}] 0

# Rows, from the vss rail up
# The nl bar runs between the two load rows, clear of their q landings.
proc q_reach {name side} {
    global contacts
    set values {}
    for {set k 1} {$k < [llength $contacts($name)]} {incr k 2} {
        lassign [contact $name $k] u y y1 y2
        lappend values [expr {$side eq "top" ? max($y2, $y + 0.15) : min($y1, $y - 0.15)}]
    }
    expr {$side eq "top" ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}
}
set row_b    [expr {$rail + 0.3}]
place n2 $first(n2) $row_b
place n3 $first(n3) $row_b
set nl_bar   [expr {[q_reach n2 top] + 0.18 + 0.13}]
place n2u $first(n2u) 0
place n2u $first(n2u) [expr {$nl_bar + 0.13 + 0.18 - [q_reach n2u bottom]}]
set load_bar [expr {[top n2u] + 0.45 + 0.15}]
set rstd_y   [expr {max([top n3], [top n2u]) + 0.33}]
set vss_bar  [expr {max($load_bar, $rstd_y) + 0.13 + 0.18 + 0.13}]
set row_a    [expr {$vss_bar + 0.13 + 0.18 + [pad_reach nt bottom] + 0.05}]
foreach name {n1 na nt} {place $name $first($name) $row_a}
set top_a    [tcl::mathfunc::max [top n1] [top na] [top nt]]
set band1    [expr {$top_a + 0.4}]
set band2    [expr {$band1 + $level}]
set row_c    [expr {$band2 + 0.45}]
foreach name {p3 pa pt} {place $name $first($name) $row_c}
set vdd_bar  [expr {max([top pa], [top pt] + [pad_reach pt top] + 0.05) + 0.18 + 0.13}]
# The via from the bar up to the P1 source keeps clear of the wlb island.
lassign [pad pt 0] u_pad y_pad
if {abs([lindex [contact p1 1] 0] - $u_pad) < 0.56} {
    set vdd_bar [expr {max($vdd_bar, $y_pad + 0.025 + 0.2 + 0.21 + 0.1)}]
}
set row_d    [expr {$vdd_bar + 0.13 + 0.18 + [pad_reach p1 bottom] + 0.05}]
place p1 $first(p1) $row_d
set rst_y    [expr {[lindex [pad p1 0] 1] - 0.025}]
set height   [expr {max([top p3] + 0.5, [top p1] + 0.18 + $rail)}]
set well     [expr {($top_a + $row_c) / 2}]
set reach    [lmap name {n1 n2 n2u n3 na nt p1 p3 pa pt} {outer $name}]
set half     [expr {max([tcl::mathfunc::max {*}$reach], [lindex [contact n3 1] 0] + 0.13) + 0.15}]
set width    [expr {2 * $half}]
set tie_high [expr {$half - 0.35}]

# ----------------------------------------------------------------------------
# puf_cell
# ----------------------------------------------------------------------------
# Side -1 is the q half and side 1 the qb half, its mirror image. Comments
# name the nets of the q half.

load puf_cell -silent

proc put {name side} {
    global first bottom contacts diffusion
    set x [expr {$first($name) - [lindex $contacts($name) 0 0]}]
    set y [expr {$bottom($name) - [lindex $diffusion($name) 1]}]
    box values 0 0 0 0
    if {$side < 0} {
        getcell puf_dev_$name h child 0 0 parent [grid [expr {-$x}]]um [grid $y]um
    } else {
        getcell puf_dev_$name child 0 0 parent [grid $x]um [grid $y]um
    }
}

foreach side {-1 1} {
    set s $side
    foreach {name left right gate} $devices {put $name $side}
    put n2u $side

    # Load rows: q contacts to the spine, nl contacts to the nl bar between
    foreach name {n2 n2u} {
        set q_bar {}
        for {set k 0} {$k < [llength $contacts($name)]} {incr k} {
            lassign [contact $name $k] u y y1 y2
            if {$k % 2} {
                landing [expr {$s * $u}] $y
                lappend q_bar $u
            } else {
                vwire m1 [expr {$s * $u}] [expr {min($y1, $nl_bar)}] [expr {max($y2, $nl_bar)}]
            }
        }
        rect m2 [expr {$s * $spine}] [expr {$y - 0.1}] [expr {$s * [lindex $q_bar end]}] [expr {$y + 0.1}]
    }
    lassign [contact n3 0] u y y1 y2
    vwire m1 [expr {$s * $u}] [expr {min($y1, $nl_bar)}] [expr {max($y2, $nl_bar)}]
    hwire m1 [expr {$s * $spine}] [expr {$s * $u}] $nl_bar

    # Load gates: through both rows, poly bar above, contact over the first
    # gate, via to the spine
    set gates [llength $channels(n2u)]
    lassign [gate n2u 0] g0 half_length
    lassign [gate n2u [expr {$gates - 1}]] g_last
    for {set k 0} {$k < [llength $channels(n2)]} {incr k} {
        lassign [gate n2 $k] g h
        rect poly [expr {$s * ($g - $h)}] [poly_top n2] [expr {$s * ($g + $h)}] [poly_bottom n2u]
    }
    for {set k 0} {$k < $gates} {incr k} {
        lassign [gate n2u $k] g h
        rect poly [expr {$s * ($g - $h)}] [poly_top n2u] [expr {$s * ($g + $h)}] [expr {$load_bar - 0.15}]
    }
    rect poly [expr {$s * ($g0 - $half_length)}] [expr {$load_bar - 0.15}] [expr {$s * ($g_last + $half_length)}] [expr {$load_bar + 0.15}]
    poly_contact [expr {$s * $g0}] $load_bar
    via1 [expr {$s * $spine}] $load_bar horz
    hwire m1 [expr {$s * $spine}] [expr {$s * $g0}] $load_bar 0.105

    # N3: vss contact from the rail to the vss bar, gate jogged over the nl contact
    lassign [contact n3 1] u_vss
    vwire m1 [expr {$s * $u_vss}] 0 [expr {$vss_bar + 0.13}]
    lassign [gate n3 0] g h
    lassign [contact n3 0] u_nl
    rect poly [expr {$s * ($g - $h)}] [poly_top n3] [expr {$s * ($g + $h)}] [expr {$rstd_y + 0.15}]
    rect poly [expr {$s * ($u_nl - 0.15)}] [expr {$rstd_y - 0.15}] [expr {$s * ($g + $h)}] [expr {$rstd_y + 0.15}]
    poly_contact [expr {$s * $u_nl}] $rstd_y
    set u_rstd [expr {$u_nl - 0.35}]
    stack [expr {$s * $u_rstd}] $rstd_y
    hwire m1 [expr {$s * $u_rstd}] [expr {$s * $u_nl}] $rstd_y 0.105

    # vss bar under the upper NMOS row
    lassign [contact n1 1] u_n1s
    hwire m1 [expr {$s * ($u_n1s - 0.13)}] [expr {$s * ($u_vss + 0.13)}] $vss_bar
    foreach {name k} {n1 1 na 0} {
        lassign [contact $name $k] u y y1 y2
        vwire m1 [expr {$s * $u}] $vss_bar $y2
    }

    # N1 and P3: q contacts onto the spine, gates joined by a poly strip
    lassign [contact n1 0] u y
    landing [expr {$s * $u}] $y
    lassign [contact p3 0] u y y1 y2
    via1 [expr {$s * $u}] [expr {$y1 + 0.15}] vert
    vwire m2 [expr {$s * $spine}] [expr {[lindex [contact n2 1] 1] - 0.1}] [expr {$y1 + 0.15}] 0.1
    lassign [gate n1 0] gn hn
    lassign [gate p3 0] gp hp
    set strip_low  [expr {min($gn - $hn, $gp - $hp)}]
    set strip_high [expr {max($gn + $hn, $gp + $hp, $strip_low + 0.3)}]
    rect poly [expr {$s * $strip_low}] [expr {[poly_top n1] - 0.01}] [expr {$s * $strip_high}] [expr {[poly_bottom p3] + 0.01}]
    set strip($side) [expr {($strip_low + $strip_high) / 2}]

    # NA and PA: gates joined by a poly strip, contact jogged towards the axis
    lassign [gate na 0] gn hn
    lassign [gate pa 0] gp hp
    set h [expr {max($hn, $hp)}]
    rect poly [expr {$s * ($buffer_gate - $h)}] [expr {[poly_top na] - 0.01}] [expr {$s * ($buffer_gate + $h)}] [expr {[poly_bottom pa] + 0.01}]
    set link [expr {[lindex $buffer_input [expr {$side > 0}]] eq "q" ? $band2 : $band1}]
    rect poly [expr {$s * ($buffer_gate - 0.45)}] [expr {$link - 0.15}] [expr {$s * $buffer_gate}] [expr {$link + 0.15}]
    poly_contact [expr {$s * ($buffer_gate - 0.3)}] $link

    # Buffer outputs: NA to PA, and the dummy or bit-line gate columns
    lassign [contact na 1] un y1
    lassign [contact pa 1] up y2
    vwire m1 [expr {$s * $un}] $y1 $band2
    vwire m1 [expr {$s * $up}] $band2 $y2
    if {$un != $up} {hwire m1 [expr {$s * $un}] [expr {$s * $up}] $band2}
    foreach k {0 1} {
        lassign [contact nt $k] un y1
        lassign [contact pt $k] up y2
        vwire m1 [expr {$s * $un}] $y1 $band2
        vwire m1 [expr {$s * $up}] $band2 $y2
        if {$un != $up} {hwire m1 [expr {$s * $un}] [expr {$s * $up}] $band2}
    }
    lassign [contact na 1] u_qn
    lassign [contact nt 0] u_pass_in
    lassign [contact nt 1] u_pass_out
    via1 [expr {$s * $u_qn}] $band2 vert
    via1 [expr {$s * $u_pass_out}] $band2 vert
    hwire m2 [expr {$s * $u_qn}] [expr {$s * $u_pass_out}] $band2 0.1
    via1 [expr {$s * $u_pass_in}] $band1 vert
    via2 [expr {$s * $u_pass_in}] $band1
    if {$side < 0} {
        # dummy pair: inner contacts to qn, stub mirroring the bit-line stub
        lassign [pad nt 0] u_pad
        rect m2 [expr {-$u_pass_in + 0.15}] [expr {$band1 - 0.45}] [expr {-$u_pad - 0.1}] [expr {$band1 + 0.1}]
        hwire m3 [expr {$s * $u_pass_in}] -0.4 $band1 0.1
    } else {
        rect m2 [expr {$u_pass_in - 0.15}] [expr {$band1 - 0.45}] [expr {$u_pass_in + 0.15}] [expr {$band1 + 0.1}]
        hwire m3 [expr {$s * $u_pass_in}] 0 $band1 0.1
        via3 0 $band1
    }

    # Dummy and bit-line gate pads
    # The dummy gates go to qn, not to vss and vddi: LVS drops a dummy only
    # when its drain, gate and source share one net.
    lassign [pad nt 0] u y
    lassign [pad pt 0] up yp
    pad_via [expr {$s * $u}] [expr {$y - 0.025}]
    pad_via [expr {$s * $up}] [expr {$yp + 0.025}]
    if {$side < 0} {
        vwire m2 [expr {$s * $u}] [expr {$y - 0.025}] $band2 0.1
        vwire m2 [expr {$s * $up}] $band2 [expr {$yp + 0.025}] 0.1
        if {$u != $up} {hwire m2 [expr {$s * $u}] [expr {$s * $up}] $band2 0.1}
    } else {
        stack [expr {$s * $u}] [expr {$y - 0.025}]
        stack [expr {$s * $up}] [expr {$yp + 0.025}]
    }

    # PMOS supply: PA source to the vddi bar, P1 source to the bar and the rail
    lassign [contact pa 0] u y y1 y2
    vwire m1 [expr {$s * $u}] $y1 [expr {$vdd_bar + 0.13}]
    lassign [contact p1 1] u y y1 y2
    hwire m1 [expr {$s * ([lindex [contact pa 0] 0] - 0.13)}] [expr {$s * ($u + 0.15)}] $vdd_bar
    via1 [expr {$s * $u}] $vdd_bar vert
    landing [expr {$s * $u}] [expr {$y + 0.1}]
    vwire m2 [expr {$s * $u}] $vdd_bar [expr {$y + 0.1}] 0.1
    vwire m1 [expr {$s * $u}] $y $height

    # pq: P1 drain across to the P3 source column
    lassign [contact p3 1] u
    lassign [contact p1 0] u1 y y1 y2
    rect m1 [expr {$s * $u}] $y1 [expr {$s * $u1}] $y2

    # rst on the P1 pad
    lassign [pad p1 0] u y
    pad_via [expr {$s * $u}] $rst_y
    stack [expr {$s * $u}] $rst_y
}

# Storage-node lines: each spine to the gate strip of the other half and to
# the buffer inputs it feeds
foreach {net side y} [list qb 1 $band1 q -1 $band2] {
    set x_spine [expr {$side * $spine}]
    set x_strip [expr {-$side * $strip($side)}]
    via1 $x_spine $y horz
    poly_contact $x_strip $y
    set ends [list $x_spine $x_strip]
    foreach buffer_side {-1 1} input $buffer_input {
        if {$input eq $net} {lappend ends [expr {$buffer_side * ($buffer_gate - 0.3)}]}
    }
    hwire m1 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $y 0.105
}

# Global lines
set lines [list rst $rst_y rstd $rstd_y wl [expr {[lindex [pad nt 0] 1] - 0.025}] wlb [expr {[lindex [pad pt 0] 1] + 0.025}]]
foreach {name y} $lines {
    hwire m3 [expr {0.15 - $half}] [expr {$half - 0.15}] $y 0.1
    set track($name) $y
}

# Bit line on the axis
rect m4 -0.1 0 0.1 $height

# Rails, substrate and well taps
hwire m1 -$half $half 0 $rail
hwire m1 -$half $half $height $rail
rect psd [expr {0.3 - $half}] -0.15 [expr {$half - 0.3}] 0.15
rect psc [expr {0.4 - $half}] -0.08 [expr {$half - 0.4}] 0.08
rect nwell -$half $well $half [expr {$height + 0.4}]
rect nsd [expr {0.3 - $half}] [expr {$height - 0.15}] [expr {$half - 0.3}] [expr {$height + 0.15}]
rect nsc [expr {0.4 - $half}] [expr {$height - 0.08}] [expr {$half - 0.4}] [expr {$height + 0.08}]

# Ports in the schematic's order
set edge [expr {0.2 - $half}]
pin vddi m1 $edge [expr {$height - 0.1}] [expr {$edge + 0.2}] [expr {$height + 0.1}] 1
pin vss  m1 $edge -0.1 [expr {$edge + 0.2}] 0.1 2
set index 3
foreach name {rst rstd wl wlb} {
    pin $name m3 $edge [expr {$track($name) - 0.05}] [expr {$edge + 0.2}] [expr {$track($name) + 0.05}] $index
    incr index
}
pin bl m4 -0.05 [expr {$height / 2 - 0.1}] 0.05 [expr {$height / 2 + 0.1}] 7
save $out/mag/puf_cell.mag

# ----------------------------------------------------------------------------
# puf_tile
# ----------------------------------------------------------------------------
# Grid rows 0 and 5 and columns 0 and 5 are the dummy ring. Odd rows are
# turned by 180 degrees, so that the q half alternates sides from row to row
# and neighbouring rows share their rails.

proc tx {column row x} {global width half; expr {$column * $width + $half + ($row % 2 ? -$x : $x)}}
proc ty {row y} {global height; expr {$row % 2 ? ($row + 1) * $height - $y : $row * $height + $y}}

load puf_tile -silent
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        box values 0 0 0 0
        set x [grid [tx $column $row 0]]
        if {$row % 2} {
            getcell puf_cell 180 child 0 0 parent ${x}um [grid [ty $row 0]]um
        } else {
            getcell puf_cell child 0 0 parent ${x}um [grid [ty $row 0]]um
        }
    }
}

# Row lines between neighbouring active cells
for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column < 4} {incr column} {
        foreach name {rst rstd wl wlb} {
            set y [ty $row $track($name)]
            set x [expr {($column + 1) * $width}]
            rect m3 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
        }
    }
}

# Supply lines on Metal4 over the side columns join every rail and hold the
# ring's rst, rstd and wlb at vddi and wl at vss.
set high_lines {rst rstd wlb}
foreach column {0 5} {
    set xh [expr {$column * $width + $half - $tie_high}]
    set xl [expr {$column * $width + $half + $tie_high}]
    rect m4 [expr {$xh - 0.1}] 0 [expr {$xh + 0.1}] [expr {6 * $height}]
    rect m4 [expr {$xl - 0.1}] 0 [expr {$xl + 0.1}] [expr {6 * $height}]
    for {set row 0} {$row < 6} {incr row} {
        foreach name $high_lines {via3 $xh [ty $row $track($name)]}
        via3 $xl [ty $row $track(wl)]
    }
    for {set level 0} {$level <= 6} {incr level} {
        tower [expr {$level % 2 ? $xh : $xl}] [expr {$level * $height}]
    }
}

# Ring cells of the top and bottom rows tie their own lines.
foreach row {0 5} {
    for {set column 1} {$column <= 4} {incr column} {
        set xh [expr {$column * $width + $half - $tie_high}]
        set xl [expr {$column * $width + $half + $tie_high}]
        set rail_high [ty $row $height]
        set levels [lmap name $high_lines {ty $row $track($name)}]
        set far [expr {$row % 2 ? [tcl::mathfunc::max {*}$levels] : [tcl::mathfunc::min {*}$levels]}]
        rect m4 [expr {$xh - 0.1}] [expr {min($far, $rail_high)}] [expr {$xh + 0.1}] [expr {max($far, $rail_high)}]
        foreach y $levels {via3 $xh $y}
        tower $xh $rail_high
        set rail_low [ty $row 0]
        set y [ty $row $track(wl)]
        rect m4 [expr {$xl - 0.1}] [expr {min($y, $rail_low)}] [expr {$xl + 0.1}] [expr {max($y, $rail_low)}]
        via3 $xl $y
        tower $xl $rail_low
    }
}

# rst and rstd spines over the first active column
foreach {name x} [list rst [expr {$width + $half - $tie_high}] rstd [expr {$width + $half + $tie_high}]] {
    set levels [lmap row {1 2 3 4} {ty $row $track($name)}]
    rect m4 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$levels] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$levels]
    foreach y $levels {via3 $x $y}
    set spine_x($name) $x
}

# Ports in the schematic's order
set x [expr {$half - $tie_high}]
pin vddi m4 [expr {$x - 0.05}] [expr {2.5 * $height}] [expr {$x + 0.05}] [expr {2.5 * $height + 0.2}] 1
set x [expr {$half + $tie_high}]
pin vss m4 [expr {$x - 0.05}] [expr {2.5 * $height}] [expr {$x + 0.05}] [expr {2.5 * $height + 0.2}] 2
set index 3
foreach name {rst rstd} {
    set y [ty 2 $track($name)]
    pin $name m4 [expr {$spine_x($name) - 0.05}] [expr {$y + 0.2}] [expr {$spine_x($name) + 0.05}] [expr {$y + 0.4}] $index
    incr index
}
foreach name {wl wlb} {
    for {set row 1} {$row <= 4} {incr row} {
        set y [ty $row $track($name)]
        set x [expr {$width + $half}]
        pin $name[expr {$row - 1}] m3 [expr {$x - 1.0}] [expr {$y - 0.05}] [expr {$x - 0.8}] [expr {$y + 0.05}] $index
        incr index
    }
}
for {set column 1} {$column <= 4} {incr column} {
    set x [expr {$column * $width + $half}]
    pin bl[expr {$column - 1}] m4 [expr {$x - 0.05}] [expr {0.5 * $height}] [expr {$x + 0.05}] [expr {0.5 * $height + 0.2}] $index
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
puts [format "puf_cell %.2f by %.2f um (%.1f um2), puf_tile %.2f by %.2f um" $width $height [expr {$width * $height}] [expr {6 * $width}] [expr {6 * $height}]]
quit -noprompt
