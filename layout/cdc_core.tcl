# cdc_core layout from the IHP SG13G2 device generators

# first stage, kept equal to spice/comparator.sp
set tail_w 0.5
set tail_l 1.0
set input_w 12.0
set input_l 0.2
set cap_w 10.0
set cap_l 10.0

# replica, kept equal to spice/detector.sp
set replica_foot_b 1.0
set replica_loads 2

set out_dir build/core

# grid
# We draw every row with its gate contacts on the outer side, so that a row has a gate channel
# outside and a drain and source channel on the side of its rail. A channel holds one Metal3
# track for each net, terminals reach their track on a Metal2 strap, and a net that meets in
# more than one channel is joined by a Metal4 spine. Metal5 and TopMetal1 are left to the
# integration capacitors.
set pitch 1.25
set track_pitch 0.42
set avss_bus -2.2
set avdd_bus -1.4

# The first stage and the latch cell are mirror images about this line, ramp_p for ramp_n.
set middle 6.875

# spines that run up to the comparator's top; regen, ready and latch go on across the seam
set pin_x(ramp_p) [expr {$middle - 0.5}]
set pin_x(regen) $middle
set pin_x(ramp_n) [expr {$middle + 0.5}]
set pin_x(ready) 17.0
set pin_x(latch) 17.5

# latch cell spines that cross the whole cell
set latch_x(x_a) [expr {$middle - 5.0}]
set latch_x(clk_node_a) [expr {$middle - 3.75}]
set latch_x(node_a) [expr {$middle - 2.5}]
set latch_x(a) [expr {$middle - 1.25}]
set latch_x(clk_out) $middle
set latch_x(b) [expr {$middle + 1.25}]
set latch_x(node_b) [expr {$middle + 2.5}]
set latch_x(clk_node_b) [expr {$middle + 3.75}]
set latch_x(x_b) [expr {$middle + 5.0}]
set latch_x(regen_raw) 13.25
set latch_x(done) 16.0

units microns
drc off

# drawing primitives

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

proc pin {net layer x y} {
    global cell cell_pins
    lappend cell_pins($cell) [list $net $layer $x $y]
    square $layer $x $y 0.1
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $net c $layer
    port make
}

# cell state

proc start_cell {name} {
    global cell track_y track_x straps spines rails pending pairs
    set cell $name
    array unset track_y
    array unset track_x
    set straps {}
    set pending {}
    set pairs {}
    set spines {}
    set rails {}
    cellname create $name
    load $name
}

# generated devices, one cell for each kind and size

proc device_cell {kind side w l} {
    global device_cells cell
    set key $kind/$side/$w/$l
    if {![info exists device_cells($key)]} {
        set name [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        if {$side eq "above"} {
            set contacts {topc 0 botc 1}
        } else {
            set contacts {topc 1 botc 0}
        }
        set device [magic::gencell_makecell sg13g2::$name w $w l $l nf 1 m 1 guard 0 \
            {*}$contacts viasrc 0 viadrn 0 viagate 0]
        load $device
        findlabel D
        lassign [box values] dx dy
        findlabel G
        set gy [lindex [box values] 1]
        load $cell
        set device_cells($key) [list $device [expr {-$dx}] $dy $gy]
    }
    return $device_cells($key)
}

# channels and straps

# tracks from the bottom up, where "-" leaves a slot empty
proc channel {name y nets} {
    global track_y track_x track_pitch
    set i 0
    foreach net $nets {
        if {$net ne "-"} {
            set track_y($name,$net) [expr {$y + 0.3 + $i * $track_pitch}]
            set track_x($name,$net) {}
        }
        incr i
    }
    return [expr {$y + 0.6 + ($i - 1) * $track_pitch}]
}

# tracks of a differential pair that run over the same length
proc same_length {channel net1 net2} {
    global pairs
    lappend pairs [list $channel $net1 $net2]
}

proc track {channel net} {
    global track_y cell
    if {![info exists track_y($channel,$net)]} {
        error "$cell: no track for $net in $channel"
    }
    return $track_y($channel,$net)
}

# Metal2 from a Via1 at (x, y) to the net's track, where a Via2 lands. A net with no track in
# the channel must have two terminals facing each other at the same x, which the strap joins
# directly. Straps are drawn when the cell is finished, because a row comes before the channel
# above it.
proc strap {net x y channel} {
    global pending
    lappend pending [list $net $x $y $channel]
}

proc draw_straps {} {
    global pending track_y track_x straps cell
    array set direct {}
    foreach item $pending {
        lassign $item net x y channel
        if {![info exists track_y($channel,$net)]} {
            lappend direct($channel,$net,[snap $x]) $y
            continue
        }
        set yt $track_y($channel,$net)
        square via1 $x $y 0.1
        square via2 $x $yt 0.1
        set y1 [expr {min($y, $yt) - 0.15}]
        set y2 [expr {max($y, $yt) + 0.15}]
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        lappend track_x($channel,$net) $x
        lappend straps [list $net $x $y1 $y2]
    }
    foreach key [array names direct] {
        lassign [split $key ,] channel net x
        if {[llength $direct($key)] != 2} {
            error "$cell: no track for $net in $channel"
        }
        lassign [lsort -real $direct($key)] y1 y2
        square via1 $x $y1 0.1
        square via1 $x $y2 0.1
        rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
        lappend straps [list $net $x [expr {$y1 - 0.15}] [expr {$y2 + 0.15}]]
    }
    set pending {}
}

# Metal4 through the net's tracks, in every channel or in those given with -in, stretched to
# -from and -to when given
proc spine {net x args} {
    global track_y track_x spines
    set options [dict merge {-from "" -to "" -in ""} $args]
    set ys {}
    foreach key [array names track_y *,$net] {
        lassign [split $key ,] channel track_net
        if {$track_net ne $net} continue
        if {[dict get $options -in] ne "" && $channel ni [dict get $options -in]} continue
        square via3 $x $track_y($key) 0.1
        lappend track_x($key) $x
        lappend ys $track_y($key)
    }
    if {[dict get $options -from] ne ""} {lappend ys [expr {[dict get $options -from] + 0.15}]}
    if {[dict get $options -to] ne ""} {lappend ys [expr {[dict get $options -to] - 0.15}]}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$y2 - $y1 < 0.8} {set y2 [expr {$y1 + 0.8}]}
    rect m4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    lappend spines [list $net $x $y1 $y2]
}

proc draw_tracks {} {
    global track_y track_x cell pairs
    foreach pair $pairs {
        lassign $pair channel net1 net2
        set xs [concat $track_x($channel,$net1) $track_x($channel,$net2)]
        set track_x($channel,$net1) $xs
        set track_x($channel,$net2) $xs
    }
    foreach key [lsort [array names track_y]] {
        set xs $track_x($key)
        if {[llength $xs] == 0} {
            error "$cell: nothing reaches track $key"
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$x2 - $x1 < 0.8} {set x2 [expr {$x1 + 0.8}]}
        set y $track_y($key)
        rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
}

# Straps and spines are placed by hand, so two of different nets can still come too close.
# Stop on the first such pair rather than leave it to LVS.
proc check_wires {items space what} {
    global cell
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $items $i] net1 x1 low1 high1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $items $j] net2 x2 low2 high2
            if {$net1 eq $net2 || abs($x1 - $x2) >= 0.2 + $space} continue
            if {$low1 >= $high2 + $space || $low2 >= $high1 + $space} continue
            error "$cell: $what of $net1 at x $x1 and $net2 at x $x2 are too close"
        }
    }
}

# device rows

# One row of devices of one kind. Each device is {name w l column left gate right}, where left
# and right are the nets of its two diffusion terminals. Side tells whether the drain and source
# channel lies above or below the row; the gate contacts face the other way. The diffusion edges
# that face that channel line up, and the rail between them is a tap strip under Metal1.
# Returns the next free y.
proc row {kind side y gate_channel ds_channel rail devices {rail_end ""}} {
    global pitch rails last_rail avss_bus
    set height 0.3
    foreach device $devices {
        set height [expr {max($height, [lindex $device 1])}]
    }
    if {$side eq "above"} {
        set s 1
        set edge [expr {$y + $height + 0.6}]
    } else {
        set s -1
        set edge [expr {$y + 1.0}]
    }
    set rail_y [expr {$edge + $s * 0.81}]
    set x_low 1e9
    set x_high -1e9

    foreach device $devices {
        lassign $device name w l column left gate right
        set x [expr {$column * $pitch}]
        lassign [device_cell $kind $side $w $l] device_name dx dy gy
        set half [expr {max($w, 0.3) / 2.0}]
        set origin [expr {$edge - $s * $half - $dy}]
        place $device_name $x $origin
        set x_low [expr {min($x_low, $x - $dx - 0.15)}]
        set x_high [expr {max($x_high, $x + $dx + 0.15)}]

        foreach tx [list [expr {$x - $dx}] [expr {$x + $dx}]] net [list $left $right] {
            if {$net eq $rail} {
                rect m1 [expr {$tx - 0.13}] [expr {$origin + $dy}] [expr {$tx + 0.13}] $rail_y
            } else {
                rect m1 [expr {$tx - 0.13}] [expr {$origin + $dy}] [expr {$tx + 0.13}] \
                    [expr {$edge + $s * 0.45}]
                strap $net $tx [expr {$edge + $s * 0.3}] $ds_channel
            }
        }
        set yg [expr {$origin + $gy}]
        rect m1 [expr {$x - 0.145}] [expr {$yg + $s * 0.105}] [expr {$x + 0.145}] [expr {$yg - $s * 0.215}]
        strap $gate $x $yg $gate_channel
    }

    # rail and tap strip
    set tap_low [expr {$x_low - 0.4}]
    set tap_high [expr {$x_high + 0.4}]
    if {$rail eq "avss" || $rail eq "avdd"} {
        set rail_low [expr {$avss_bus - 0.35}]
    } else {
        set rail_low [expr {$tap_low - 0.2}]
    }
    set rail_high [expr {$tap_high + 0.2}]
    if {$rail_end ne ""} {set rail_high $rail_end}
    rect m1 $rail_low [expr {$rail_y - 0.18}] $rail_high [expr {$rail_y + 0.18}]
    if {$kind eq "n"} {
        rect psd $tap_low [expr {$rail_y - 0.15}] $tap_high [expr {$rail_y + 0.15}]
        rect psc [expr {$tap_low + 0.07}] [expr {$rail_y - 0.08}] [expr {$tap_high - 0.07}] [expr {$rail_y + 0.08}]
    } else {
        rect nsd $tap_low [expr {$rail_y - 0.15}] $tap_high [expr {$rail_y + 0.15}]
        rect nsc [expr {$tap_low + 0.07}] [expr {$rail_y - 0.08}] [expr {$tap_high - 0.07}] [expr {$rail_y + 0.08}]
        rect nwell [expr {$tap_low - 0.3}] [expr {$rail_y + $s * 0.45}] [expr {$tap_high + 0.3}] \
            [expr {$edge - $s * ($height + 0.35)}]
    }
    lappend rails [list $rail $rail_y $rail_low $rail_high]
    set last_rail [list $rail $rail_y $ds_channel]

    if {$side eq "above"} {
        return [expr {$edge + 1.0}]
    }
    return [expr {$edge + $height + 0.6}]
}

# the last row's rail, joined to the track of its own net in the drain and source channel
proc rail_strap {x} {
    global last_rail
    lassign $last_rail net y channel
    strap $net $x $y $channel
}

# Metal2 supply buses on the left, with a Via1 on every supply rail that crosses them
proc buses {low high} {
    global avss_bus avdd_bus rails
    foreach net {avss avdd} x [list $avss_bus $avdd_bus] {
        rect m2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        foreach rail $rails {
            lassign $rail rail_net y x1 x2
            if {$rail_net eq $net && $x1 < $x - 0.15 && $x2 > $x + 0.15} {
                square via1 $x $y 0.1
            }
        }
    }
}

# Via stack from Metal1 up to Metal5, on pads of the least area
proc stack {x y} {
    foreach via {via1 via2 via3 via4} metal {m1 m2 m3 m4} {
        square $metal $x $y 0.2
        square $via $x $y 0.1
    }
    square m5 $x $y 0.2
}

# a placed cell's rails and spines, moved by (dx, dy), with its nets named as in the parent
proc add_instance {name dx dy nets} {
    global cell_rails cell_spines rails spines
    foreach rail $cell_rails($name) {
        lassign $rail net y x1 x2
        lappend rails [list $net [expr {$y + $dy}] [expr {$x1 + $dx}] [expr {$x2 + $dx}]]
    }
    foreach item $cell_spines($name) {
        lassign $item net x y1 y2
        if {[dict exists $nets $net]} {
            set net [dict get $nets $net]
        } else {
            set net $name@$dx,$dy/$net
        }
        lappend spines [list $net [expr {$x + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
    }
}

proc finish_cell {} {
    global cell straps spines rails cell_rails cell_spines
    draw_straps
    check_wires $straps 0.21 "Metal2 straps"
    check_wires $spines 0.21 "Metal4 spines"
    draw_tracks
    set cell_rails($cell) $rails
    set cell_spines($cell) $spines
    select top cell
    return [box values]
}

# latch
# The comparator latch and the detector's replica are this one cell, so that both have the same
# devices, loads and wiring. Their input devices and feet differ and are drawn in the parent.
# Nets that leave the cell run on spines from edge to edge.

start_cell cdc_latch
set y 0
set y [channel gate_n $y {node_a a b node_b raw done_b}]
set y [row n above $y gate_n ds avss {
    {XMrgn1 0.3 0.13  0 regen_raw node_a regen_s1}
    {XMrgn2 0.3 0.13  1 regen_s1 node_b avss}
    {XMrdn1 0.5 0.13  2 raw a s1}
    {XMrdn2 0.5 0.13  3 s1 b avss}
    {XMon1  0.3 0.13  4 x_a a avss}
    {XMn1   0.8 0.13  5 node_a b a}
    {XMn2   0.8 0.13  6 b a node_b}
    {XMon2  0.3 0.13  7 avss b x_b}
    {XMrdn4 0.5 0.13  8 avss a s2}
    {XMrdn3 0.5 0.13  9 s2 b raw}
    {XMrgn4 0.3 0.13 10 avss node_a regen_s2}
    {XMrgn3 0.3 0.13 11 regen_s2 node_b regen_raw}
    {XMrbn1 0.3 0.13 12 done_b raw avss}
    {XMrbn2 0.3 0.13 13 done done_b avss}
} 17.2]
set y [channel ds $y {regen_s1 regen_s2 s1 s2 raw - x_a node_a a b node_b x_b done done_b regen_raw}]
set y [row p below $y gate_p ds avdd {
    {XMrgp1 0.6 0.13  0 regen_raw node_a avdd}
    {XMrdp1 0.3 0.5   1 raw a avdd}
    {XMop1  0.6 0.13  2 x_a a avdd}
    {XMpx1  0.3 0.13  3 node_a clk_node avdd}
    {XMpr1  0.5 0.13  4 avdd clk_out a}
    {XMp1   0.8 0.13  5 avdd b a}
    {XMp2   0.8 0.13  6 b a avdd}
    {XMpr2  0.5 0.13  7 b clk_out avdd}
    {XMpx2  0.3 0.13  8 avdd clk_node node_b}
    {XMop2  0.6 0.13  9 avdd b x_b}
    {XMrdp2 0.3 0.5  10 avdd b raw}
    {XMrgp2 0.6 0.13 11 avdd node_b regen_raw}
    {XMrbp1 0.6 0.13 12 done_b raw avdd}
    {XMrbp2 0.6 0.13 13 done done_b avdd}
} 17.2]
set latch_height [channel gate_p $y {node_a a b node_b - clk_out clk_node raw done_b}]
spine raw 14.0
spine done_b 15.25
foreach net {x_a node_a a clk_out b node_b x_b regen_raw done} {
    spine $net $latch_x($net) -from 0 -to $latch_height
}
foreach side {a b} {
    spine clk_node $latch_x(clk_node_$side) -from 0 -to $latch_height
}
finish_cell

# comparator
# The first stage is on top, so that the ramps reach the detector on short spines. Nets of row 1
# that go further up pass the latch cell on its right.

start_cell comparator
set y 0
set y [channel gate_1 $y {latch drop drop_b latch_b drop_t enable regen_raw regen_b}]
set y [row n above $y gate_1 ds_1 avss {
    {XMlbn  0.3 0.13 1    latch_b latch avss}
    {XMdbn  0.3 0.13 2    drop_b drop avss}
    {XMdtn  0.3 0.13 3    drop_t drop_b avss}
    {XMen1  0.3 0.13 4    enable latch_b avss}
    {XMen2  0.3 0.13 5    avss drop_t enable}
    {XMebn  0.5 0.13 6    enable_b enable avss}
    {XMgbn1 0.3 0.13 8    regen_b regen_raw avss}
    {XMgbn2 0.3 0.13 9    regen regen_b avss}
}]
set y [channel ds_1 $y {latch_b drop_b drop_t enable enable_b regen_b regen tail enable_s}]
set y [row p below $y gate_2 ds_1 avdd [list \
    {XMlbp  0.6 0.13 1    latch_b latch avdd} \
    {XMdbp  0.6 0.13 2    drop_b drop avdd} \
    {XMdtp  0.6 0.13 3    drop_t drop_b avdd} \
    {XMen3  1.2 0.13 4    enable_s latch_b avdd} \
    {XMen4  1.2 0.13 5    enable drop_t enable_s} \
    {XMebp  1.0 0.13 6    enable_b enable avdd} \
    {XMgbp1 0.6 0.13 8    regen_b regen_raw avdd} \
    {XMgbp2 0.6 0.13 9    regen regen_b avdd} \
    [list XMtail $tail_w $tail_l [expr {9 + (0.96 + $tail_l / 2.0) / $pitch}] tail enable_b avdd] \
]]
set y [channel gate_2 $y {latch drop drop_b latch_b drop_t enable enable_b regen_raw regen_b}]

set latch_y $y
place cdc_latch 0 $latch_y
add_instance cdc_latch 0 $latch_y {node_a node_p node_b node_n clk_out enable clk_node enable
    x_b decision regen_raw regen_raw done ready a out_p b out_n}
set latch_top [expr {$latch_y + $latch_height}]

# integration capacitors
# Each top plate leaves on TopMetal1 and comes down a via stack to its ramp track at the same
# place on both capacitors.
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_l]
load $cap_cell
select top cell
lassign [box values] cap_x1 cap_y1 cap_x2 cap_y2
load comparator
set cap_left(ramp_p) 20.0
set cap_left(ramp_n) [expr {$cap_left(ramp_p) + $cap_x2 - $cap_x1 + 1.0}]
set plate_right [expr {$cap_left(ramp_n) + $cap_x2 - $cap_x1}]
set cap_stack [expr {$plate_right + 0.6}]

# first stage
# Each input device is two fingers, in the order A B B A B A A B between dummies (A on sense_p),
# so that both sides share one centroid and the two halves are mirror images, ramp_p for ramp_n.
# The devices above keep their straps clear of the quad's, and the feet, which have two straps,
# stand outside it.
set finger [expr {$input_w / 2.0}]
set y [channel gate_3 $latch_top {tail - sense_p sense_n - ready}]
set y [row p above $y gate_3 ds_3 tail [list \
    [list dummy $finger $input_l  1 tail tail tail] \
    [list XM1a  $finger $input_l  2 ramp_p sense_p tail] \
    [list XM2a  $finger $input_l  3 ramp_n sense_n tail] \
    [list XM2b  $finger $input_l  4 ramp_n sense_n tail] \
    [list XM1b  $finger $input_l  5 ramp_p sense_p tail] \
    [list XM2a  $finger $input_l  6 tail sense_n ramp_n] \
    [list XM1a  $finger $input_l  7 tail sense_p ramp_p] \
    [list XM1b  $finger $input_l  8 tail sense_p ramp_p] \
    [list XM2b  $finger $input_l  9 tail sense_n ramp_n] \
    [list dummy $finger $input_l 10 tail tail tail] \
]]
rail_strap 13.2
set y [channel ds_3 $y {tail - node_p - ramp_p ramp_n - node_n foot_p foot_n}]
set y [row n below $y gate_4 ds_3 avss {
    {XMfe1 2.0 0.13  0     avss enable foot_p}
    {XMft1 2.0 0.13  1     foot_p regen node_p}
    {XMr1  0.5 0.13  1.972 ramp_p enable_b avss}
    {XMi1  1.0 0.13  3.404 node_p ramp_p avss}
    {XMi2  1.0 0.13  7.596 avss ramp_n node_n}
    {XMr2  0.5 0.13  9.028 avss enable_b ramp_n}
    {XMft2 2.0 0.13 10     node_n regen foot_n}
    {XMfe2 2.0 0.13 11     foot_n enable avss}
} [expr {$cap_stack + 0.4}]]
set rail_y [lindex $last_rail 1]
set top [channel gate_4 $y {enable enable_b regen - - ramp_p ramp_n}]
same_length ds_3 ramp_p ramp_n

set cap_top [expr {[track ds_3 ramp_p] - 1.0}]
foreach net {ramp_p ramp_n} {
    place $cap_cell [expr {$cap_left($net) - $cap_x1}] [expr {$cap_top - $cap_y2}]
    set x [expr {$cap_left($net) + 2.1}]
    set yt [track ds_3 $net]
    rect m6 [expr {$x - 0.82}] [expr {$yt + 0.63}] [expr {$x + 0.82}] [expr {$cap_top - 1.5}]
    square via5 $x $yt 0.31
    square via4 $x $yt 0.1
    square m4 $x $yt 0.2
    square via3 $x $yt 0.1
    lappend track_x(ds_3,$net) $x
}
rect m5 $cap_left(ramp_p) [expr {$cap_top - $cap_y2 + $cap_y1}] $plate_right $cap_top
stack $cap_stack $rail_y
rect m5 [expr {$plate_right - 1.0}] [expr {$cap_top - 1.0}] [expr {$cap_stack + 0.2}] [expr {$rail_y + 0.2}]

spine drop 0.5
spine drop_b 2.5
spine latch_b 3.75
spine drop_t 5.0
spine enable $latch_x(clk_out) -in {gate_1 ds_1 gate_2} -to [expr {$latch_y + 0.3}]
spine enable $latch_x(clk_node_a)
spine enable $latch_x(clk_node_b)
spine regen_raw $latch_x(regen_raw) -to [expr {$latch_y + 0.3}]
spine regen_b 12.5
spine node_p $latch_x(node_a) -from [expr {$latch_top - 0.3}]
spine node_n $latch_x(node_b) -from [expr {$latch_top - 0.3}]
spine ready $latch_x(done) -from [expr {$latch_top - 0.3}]
spine enable_b 18.0
spine tail 18.5
spine regen 19.0
foreach net {ready latch ramp_p ramp_n} {
    spine $net $pin_x($net) -to $top
}
spine regen $pin_x(regen) -in gate_4 -to $top
buses 0 $top

pin avdd m2 $avdd_bus 0.3
pin avss m2 $avss_bus 0.3
pin latch m4 $pin_x(latch) [expr {$top - 0.3}]
pin drop m4 0.5 [track gate_1 drop]
pin sense_p m3 [expr {2 * $pitch}] [track gate_3 sense_p]
pin sense_n m3 [expr {3 * $pitch}] [track gate_3 sense_n]
pin decision m4 $latch_x(x_b) [expr {$latch_y + 0.3}]
pin ready m4 $pin_x(ready) [expr {$top - 0.3}]
pin regen m4 $pin_x(regen) [expr {$top - 0.3}]
set comparator_box [finish_cell]

# detector
# The replica's input devices and foot are the bottom row, so that the ramps arrive straight from
# the comparator. Ready and latch come up on the right of the replica.

start_cell detector
set y 0
set y [channel gate_1 $y {regen latch_t}]
set y [row n above $y gate_1 ds_1 avss [list \
    {XMea  2.0 0.13  0 avss latch_t replica_foot_a} \
    {XMfa  2.0 0.13  1 replica_foot_a regen replica_node_a} \
    [list XMfb $replica_foot_b 0.13 10 replica_node_b regen replica_foot_b] \
    [list XMeb $replica_foot_b 0.13 11 replica_foot_b latch_t avss] \
]]
set y [channel ds_1 $y {replica_node_a replica_node_b replica_foot_a replica_foot_b}]

set latch_y $y
place cdc_latch 0 $latch_y
add_instance cdc_latch 0 $latch_y {node_a replica_node_a node_b replica_node_b clk_out regen
    clk_node latch_t done delay a replica_a b replica_b}
set latch_top [expr {$latch_y + $latch_height}]

# extra inverter loads on each side, a and b in turn, drain to drain with no track
set loads_n {}
set loads_p {}
set column 14
for {set i 1} {$i <= $replica_loads} {incr i} {
    foreach side {a b} {
        lappend loads_n [list XMl${side}${i}n 0.3 0.13 $column replica_extra_$side$i replica_$side avss]
        lappend loads_p [list XMl${side}${i}p 0.6 0.13 $column replica_extra_$side$i replica_$side avdd]
        incr column
    }
}
set gate_nets {latch latch_b ready grant_delay delay grant_ready flag_b set flag meta_b}
if {$replica_loads > 0} {
    lappend gate_nets replica_a replica_b
}
set y [channel gate_2 $latch_top $gate_nets]
set y [row n above $y gate_2 ds_2 avss [concat {
    {XMlbn  0.3 0.13  1 latch_b latch avss}
    {XMltn  0.3 0.13  2 latch_t latch_b avss}
    {XMa1n  0.6 0.13  3 grant_ready ready arb_s1}
    {XMa2n  0.6 0.13  4 arb_s1 grant_delay avss}
    {XMa3n  0.6 0.13  5 grant_delay delay arb_s2}
    {XMa4n  0.6 0.13  6 arb_s2 grant_ready avss}
    {XMsetn 0.3 0.13  7 set grant_delay avss}
    {XMf1n  0.3 0.13  8 flag latch_b avss}
    {XMf2n  0.3 0.13  9 avss flag_b flag}
    {XMf3n  0.3 0.13 10 flag_b set avss}
    {XMf4n  0.3 0.13 11 avss flag flag_b}
    {XMmbn  0.3 0.13 12 meta_b flag avss}
    {XMmon  0.6 0.13 13 meta meta_b avss}
} $loads_n]]
set y [channel ds_2 $y {arb_s1 arb_s2 latch_b latch_t grant_ready grant_delay set flag flag_b meta_b meta flag_s1 flag_s2}]
set y [row p below $y gate_3 ds_2 avdd [concat {
    {XMlbp  0.6 0.13  1 latch_b latch avdd}
    {XMltp  0.6 0.13  2 latch_t latch_b avdd}
    {XMa1p  0.6 0.13  3 grant_ready ready avdd}
    {XMa2p  0.6 0.13  4 avdd grant_delay grant_ready}
    {XMa3p  0.6 0.13  5 grant_delay delay avdd}
    {XMa4p  0.6 0.13  6 avdd grant_ready grant_delay}
    {XMsetp 0.6 0.13  7 set grant_delay avdd}
    {XMf1p  0.6 0.13  8 flag_s1 latch_b avdd}
    {XMf2p  0.6 0.13  9 flag_s1 flag_b flag}
    {XMf3p  0.6 0.13 10 flag_s2 set avdd}
    {XMf4p  0.6 0.13 11 flag_s2 flag flag_b}
    {XMmbp  0.6 0.13 12 meta_b flag avdd}
    {XMmop  1.2 0.13 13 meta meta_b avdd}
} $loads_p]]
set top [channel gate_3 $y $gate_nets]
if {$replica_loads > 0} {
    same_length gate_2 replica_a replica_b
    same_length gate_3 replica_a replica_b
}

foreach net {ready latch} {
    spine $net $pin_x($net) -from 0
}
spine regen $pin_x(regen) -from 0 -to [expr {$latch_y + 0.3}]
foreach net {node_a node_b} {
    spine replica_$net $latch_x($net) -to [expr {$latch_y + 0.3}]
}
spine latch_t $latch_x(clk_node_a)
spine latch_t $latch_x(clk_node_b)
spine replica_a $latch_x(a) -from [expr {$latch_top - 0.3}]
spine replica_b $latch_x(b) -from [expr {$latch_top - 0.3}]
spine delay $latch_x(done) -from [expr {$latch_top - 0.3}]
spine latch_b 0.5
spine grant_ready 2.5
spine grant_delay 5.0
spine set 7.5
spine flag_b 12.5
spine flag 14.0
spine meta_b 14.75
buses 0 $top

pin avdd m2 $avdd_bus 0.3
pin avss m2 $avss_bus 0.3
pin latch m4 $pin_x(latch) 0.3
pin ready m4 $pin_x(ready) 0.3
pin regen m4 $pin_x(regen) 0.3
pin meta m3 [expr {13 * $pitch}] [track ds_2 meta]
set detector_box [finish_cell]

# cdc_core
# The detector stands on the comparator, so that the ramp, regen, ready and latch spines meet at
# the seam and the supply buses line up.

start_cell cdc_core
place comparator 0 0
set seam [lindex $comparator_box 3]
place detector 0 $seam
foreach net {regen ready latch} {
    rect m4 [expr {$pin_x($net) - 0.1}] [expr {$seam - 0.3}] [expr {$pin_x($net) + 0.1}] [expr {$seam + 0.3}]
}
foreach {block dy ports} [list comparator 0 {avdd avss latch drop sense_p sense_n decision} detector $seam {meta}] {
    foreach item $cell_pins($block) {
        lassign $item net layer x y
        if {$net in $ports} {
            pin $net $layer $x [expr {$y + $dy}]
        }
    }
}
select top cell
lassign [box values] x1 y1 x2 y2
puts "cdc_core: [format %.2f [expr {$x2 - $x1}]] um by [format %.2f [expr {$y2 - $y1}]] um"

drc on
drc check
drc catchup
puts "cdc_core: Magic DRC finds [drc list count total] errors"

file mkdir $out_dir
gds write $out_dir/cdc_core.gds
quit -noprompt
