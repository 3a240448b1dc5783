# WTA core layout

# Device sizes, W and L in um, from cells/wta_cell.sch and cells/pmirror.sch
set size {
    wta_cell.M1  {12 6}
    wta_cell.M2  {12 6}
    wta_cell.M3  {13.2 6}
    wta_cell.M4  {0.5 0.5}
    wta_cell.M5  {1.25 0.75}
    wta_cell.M6  {1.25 0.75}
    wta_cell.M7  {0.42 4}
    wta_cell.M8  {2 0.5}
    wta_cell.M9  {0.5 0.5}
    wta_cell.M10 {0.42 8}
    wta_cell.M11 {0.42 4}
    wta_cell.M12 {0.42 4}
    wta_cell.C1  {22 28}
    wta_cell.R1  {0.35 23}
    pmirror.M1   {20 4}
    pmirror.M2   {20 0.5}
    pmirror.M3   {20 4}
    pmirror.M4   {20 0.5}
    pmirror.M5   {20 4}
    pmirror.M6   {20 0.5}
    pmirror.M7   {20 4}
    pmirror.M8   {20 0.5}
    pmirror.M9   {20 4}
    pmirror.M10  {20 0.5}
    pmirror.M11  {20 4}
    pmirror.M12  {20 0.5}
    pmirror.M13  {4 4}
    pmirror.M14  {2 4}
    pmirror.M15  {2 4}
    pmirror.M16  {2 4}
}

# Matched devices are drawn as two halves, the zero resistor as two segments
set halves 2
set resistor_segments 2

# Spine order of the collecting mirror, fb lines nearest its devices
set mirror_nets {vdd sum pc nr a0 a1 a2 a3 a4 a5 idac vss fb4 fb3 fb2 fb1}

# Track and spine pitch, wire widths
set pitch 0.9
set track_width 0.3
set stub_width 0.23
set device_gap 1.0

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc size_of {name} {
    global size
    return [dict get $size $name]
}

proc half {name} {
    global halves
    lassign [size_of $name] width length
    return [list [expr {double($width) / $halves}] $length]
}

# Map a drawn x to the layout. Each cell is drawn from x = 0 and then shifted,
# and the cells left of the mirror are also flipped, so that their spines face it.
set shift 0
set flip 1

proc layout_x {x} {
    global shift flip
    return [expr {$shift + $flip * $x}]
}

proc set_box {x1 y1 x2 y2} {
    set x1 [layout_x $x1]
    set x2 [layout_x $x2]
    box values [um [expr {min($x1, $x2)}]] [um $y1] [um [expr {max($x1, $x2)}]] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    set half_size [dict get {via1 0.13 via2 0.15 via3 0.16} $layer]
    set_box [expr {$x - $half_size}] [expr {$y - $half_size}] \
        [expr {$x + $half_size}] [expr {$y + $half_size}]
    sky130::${layer}_draw
}

# Place one kit device with the centre of its diffusion or body at (x, y).
# The generator centres its bounding box instead, which moves a transistor
# drawn with one gate contact by part of a contact pitch.
proc place {device x y args} {
    global cells flip
    set key [list $device {*}$args]
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell sky130::$device {*}$args]
        set offset {0 0}
        if {[regexp {_(n|p)fet_} $device -> type]} {
            load $name
            select top cell
            select area ${type}diff
            lassign [select bbox] x1 y1 x2 y2
            set offset [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
            select clear
        }
        set cells($key) [list $name {*}$offset]
        load wta_core
    }
    lassign $cells($key) name dx dy
    box values 0 0 0 0
    if {$flip > 0} {
        getcell $name child 0 0 parent [um [expr {[layout_x $x] - $dx}]] [um [expr {$y - $dy}]]
        return
    }

    # Flip a device of a flipped cell about its own origin, because the MIM
    # capacitor is not symmetric: its bottom plate contact runs along one side
    getcell $name child 0 0 parent [um [expr {[layout_x $x] + $dx}]] [um [expr {$y - $dy}]]
    sideways
    select clear
}

# Record a terminal and run its stub to the track of its net
proc connect {zone net x y layer} {
    global tracks stub_width reach
    set track_y [dict get $tracks($zone) $net]
    set half_width [expr {$layer eq "m1" ? $stub_width / 2.0 : 0.15}]
    rect $layer [expr {$x - $half_width}] [expr {min($y, $track_y)}] \
        [expr {$x + $half_width}] [expr {max($y, $track_y)}]
    switch $layer {
        m1 {via via1 $x $track_y}
        m3 {via via2 $x $track_y}
        m4 {
            via via3 $x $track_y
            via via2 $x $track_y

            # Pad the metal3 landing to its minimum area
            rect m3 [expr {$x - 0.25}] [expr {$track_y - 0.25}] [expr {$x + 0.25}] [expr {$track_y + 0.25}]
        }
    }
    lappend reach($zone,$net) $x
}

# Open a zone of horizontal tracks, one for each net, from y upward
proc zone {name region nets y} {
    global tracks pitch zones
    set tracks($name) [dict create]
    set track_y [expr {$y + 0.6}]
    foreach net $nets {
        dict set tracks($name) $net $track_y
        set track_y [expr {$track_y + $pitch}]
    }
    lappend zones($region) $name
    return [expr {$track_y - $pitch + 0.6}]
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {lappend result $item}
    }
    return $result
}

# Draw one row of devices between a gate zone below and a drain zone above.
# A device is {model drain gate source width length}. Returns the top of the
# drain zone.
proc row {region name x y well devices} {
    global device_gap row_right tracks

    # Collect the nets of each zone
    set gate_nets {}
    set drain_nets {}
    foreach device $devices {
        lassign $device model drain gate source
        lappend drain_nets $drain $source
        lappend gate_nets $gate
    }
    set ring_net [expr {$well eq "n" ? "vdd" : "vss"}]
    # Give the fb lines the tracks nearest the row, to keep them short
    set gate_nets [unique $gate_nets]
    set gate_nets [concat [lsearch -all -inline -not $gate_nets fb*] [lsearch -all -inline $gate_nets fb*]]
    set drain_nets [unique [concat $ring_net $drain_nets]]
    set drain_nets [concat [lsearch -all -inline $drain_nets fb*] [lsearch -all -inline -not $drain_nets fb*]]

    # Open the gate zone below the devices
    set gate_top [zone ${name}_gate $region $gate_nets $y]
    set ring_bottom [expr {$gate_top + 0.4}]
    set gate_line [expr {$ring_bottom + 0.65}]

    # Place devices outward from the spines, bottoms aligned
    set cursor [expr {$x + 0.6}]
    set tallest 0
    set placed {}
    foreach device $devices {
        lassign [lrange $device end-1 end] width length
        set tallest [expr {max($tallest, $width)}]
        set center_x [expr {$cursor + $length / 2.0 + 0.29}]
        set cursor [expr {$center_x + $length / 2.0 + 0.29 + $device_gap}]
        lappend placed [list $center_x $device]
    }
    set ring_left $x
    set ring_right [expr {$cursor - $device_gap + 0.6}]
    set body_bottom [expr {$gate_line + 0.32}]
    set ring_top [expr {$body_bottom + $tallest + 0.65}]

    # Open the drain zone above the row
    set drain_top [zone ${name}_drain $region $drain_nets [expr {$ring_top + 0.2}]]

    foreach item $placed {
        lassign $item center_x device
        lassign [lrange $device end-1 end] width length

        # Draw only the bottom gate contact, so that drain and source leave upward
        lassign $device model drain gate source
        set poly_gap [expr {[string match pfet* $model] ? 0.32 : 0.275}]
        set center_y [expr {$gate_line + $poly_gap + $width / 2.0}]
        place sky130_fd_pr__$model $center_x $center_y w $width l $length nf 1 \
            guard 0 topc 0 botc 1
        set side [expr {$length / 2.0 + 0.145}]
        connect ${name}_drain $drain [expr {$center_x - $side}] $center_y m1
        connect ${name}_drain $source [expr {$center_x + $side}] $center_y m1

        # Bridge the via pads of a short device whose drain and source share a track
        if {$drain eq $source} {
            set track_y [dict get $tracks(${name}_drain) $drain]
            rect m1 [expr {$center_x - $side}] [expr {$track_y - 0.18}] \
                [expr {$center_x + $side}] [expr {$track_y + 0.18}]
        }
        connect ${name}_gate $gate $center_x $gate_line m1
    }

    # Surround the row with a tap ring, tied at the top corner next to the spines
    set_box $ring_left $ring_bottom $ring_right $ring_top
    if {$well eq "n"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    via_mcon $ring_left $ring_top
    connect ${name}_drain $ring_net $ring_left $ring_top m1

    set row_right($region) [expr {max([get_or row_right($region) 0], $ring_right)}]
    return $drain_top
}

proc via_mcon {x y} {
    set_box [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw vert
}

proc get_or {name default} {
    upvar 1 $name value
    return [expr {[info exists value] ? $value : $default}]
}

# Draw the Miller capacitor and zero resistor under a cell, terminals up
proc passives {region name x y out zero fb} {
    global resistor_segments row_right
    lassign [size_of wta_cell.R1] res_width res_length
    lassign [size_of wta_cell.C1] cap_width cap_length
    set segment [expr {double($res_length) / $resistor_segments}]
    if {$resistor_segments % 2} {
        error "the zero resistor needs an even number of segments to end at the top"
    }

    # Keep unrelated metal3 of the zone 1.2 um clear of the bottom plate
    set cap_x [expr {$x + 1.0 + $cap_width / 2.0 + 0.95}]
    set cap_y [expr {$y + $cap_length / 2.0 + 0.2}]
    set res_y [expr {$y + $segment / 2.0 + 2.1}]
    set pad [expr {$segment / 2.0 + 1.0}]
    set zone_y [expr {max($cap_y + $cap_length / 2.0 + 2.0, $res_y + $pad + 1.6)}]
    set top [zone ${name}_drain $region [list $fb $zero $out] $zone_y]

    # Place the MIM capacitor next to the spines, top plate on fb at the spine side
    place sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w $cap_width l $cap_length
    connect ${name}_drain $fb [expr {$cap_x - $cap_width / 2.0 + 0.5}] \
        [expr {$cap_y + $cap_length / 2.0 - 0.3}] m4
    connect ${name}_drain $zero [expr {$cap_x + $cap_width / 2.0 - 0.5}] \
        [expr {$cap_y + $cap_length / 2.0 + 0.1}] m3

    # Chain the resistor segments beyond it, joined alternately at the bottom and top
    for {set i 0} {$i < $resistor_segments} {incr i} {
        set res_x [expr {$cap_x + $cap_width / 2.0 + 2.5 + 2.5 * $i}]
        place sky130_fd_pr__res_high_po_0p35 $res_x $res_y w $res_width l $segment guard 0
        if {$i == 0} {
            connect ${name}_drain $out $res_x [expr {$res_y + $pad}] m1
        }
        if {$i == $resistor_segments - 1} {
            connect ${name}_drain $zero $res_x [expr {$res_y + $pad}] m1
        } else {
            set join_y [expr {$i % 2 ? $res_y + $pad : $res_y - $pad}]
            rect m1 [expr {$res_x - 0.125}] [expr {$join_y - 0.15}] \
                [expr {$res_x + 2.5 + 0.125}] [expr {$join_y + 0.15}]
        }
    }

    set row_right($region) [expr {max([get_or row_right($region) 0], $res_x + 1.0)}]
    return $top
}

# Draw one input cell: matched input mirror, switch and comparator rows, passives
proc wta_cell {index x} {
    global pitch spines
    set region cell$index
    foreach net {src out det zero} {set n($net) c${index}_$net}
    foreach net {in fb hot} {set n($net) $net$index}
    set spines($region) [list $x vdd $n(in) $n(src) sum $n(out) $n(det) $n(hot) ibias vss $n(fb)]
    set start [expr {$x + ([llength $spines($region)] - 1) * $pitch + 1.0}]

    # Place the Miller network at the bottom, so that the fb spine stays short
    set y [passives $region c${index}_passive $start 0 $n(out) $n(zero) $n(fb)]

    # Interdigitate the input diode M1 with copy A (M2) and copy B (M3)
    set order [list [list $n(src) $n(in) vss] [list $n(in) $n(in) vss] [list $n(fb) $n(in) vss]]
    set units {}
    foreach item $order name {M3 M1 M2} {
        lappend units [concat nfet_01v8 $item [half wta_cell.$name]]
    }
    set dummy [concat nfet_01v8 vss vss vss [half wta_cell.M1]]
    set devices [concat [list $dummy] $units [lreverse $units] [list $dummy]]
    set y [row $region c${index}_mirror $start $y p $devices]

    # Place the comparator NMOS, switch and detector, fb devices nearest the spines
    set y [row $region c${index}_nmos $start $y p [list \
        [concat nfet_01v8_lvt $n(out) $n(fb) vss [size_of wta_cell.M6]] \
        [concat nfet_01v8 vdd $n(out) $n(fb) [size_of wta_cell.M7]] \
        [concat nfet_01v8_lvt sum $n(out) $n(src) [size_of wta_cell.M4]] \
        [concat nfet_01v8_lvt $n(det) $n(out) vss [size_of wta_cell.M9]] \
        [concat nfet_01v8 $n(hot) $n(det) vss [size_of wta_cell.M12]]]]

    # Place the comparator PMOS, detector load and flag inverter
    set y [row $region c${index}_pmos $start $y n [list \
        [concat pfet_01v8_lvt $n(out) $n(fb) vdd [size_of wta_cell.M5]] \
        [concat pfet_01v8 vss $n(out) $n(fb) [size_of wta_cell.M8]] \
        [concat pfet_01v8_lvt $n(det) ibias vdd [size_of wta_cell.M10]] \
        [concat pfet_01v8 $n(hot) $n(det) vdd [size_of wta_cell.M11]]]]

    return $y
}

# Draw the collecting mirror with its spines left of right: the common-centroid
# cascodes and units, then the bias rows
proc pmirror {right y} {
    global pitch spines mirror_nets
    set region mirror
    set x [expr {$right - [llength $mirror_nets] * $pitch}]
    set spines($region) [concat $x $mirror_nets]
    set start [expr {$x + ([llength $spines($region)] - 1) * $pitch + 1.0}]

    # Mirror the cascodes and units about the centre, the trim DAC output
    # outermost and the input in the middle, with a dummy at each end. The
    # cascodes sit next to the channel to keep the fb lines short.
    set outputs {idac fb4 fb3 fb2 fb1 sum}
    set units {}
    set cascodes {}
    foreach out $outputs node {a5 a4 a3 a2 a1 a0} unit {M11 M9 M7 M5 M3 M1} cascode {M12 M10 M8 M6 M4 M2} {
        lappend units [concat pfet_01v8_lvt $node sum vdd [half pmirror.$unit]]
        lappend cascodes [concat pfet_01v8_lvt $out pc $node [half pmirror.$cascode]]
    }
    foreach group {cascodes units} name {m_cascodes m_units} unit {M2 M1} {
        set devices [set $group]
        set dummy [concat pfet_01v8_lvt vdd vdd vdd [half pmirror.$unit]]
        set devices [concat [list $dummy] $devices [lreverse $devices] [list $dummy]]
        set y [row $region $name $start $y n $devices]
    }

    # Place the replica unit and the cascode bias
    set y [row $region m_pbias $start $y n [list \
        [concat pfet_01v8_lvt nr sum vdd [size_of pmirror.M13]] \
        [concat pfet_01v8_lvt pc pc vdd [size_of pmirror.M16]]]]
    set y [row $region m_nbias $start $y p [list \
        [concat nfet_01v8 nr nr vss [size_of pmirror.M14]] \
        [concat nfet_01v8 pc nr vss [size_of pmirror.M15]]]]
    return $y
}

# Join the tracks of each net of a region by a vertical metal3 spine
proc finish_region {region} {
    global spines zones tracks reach pitch track_width channel_nets channel_reach spine_end
    global placement shift flip
    lassign $placement($region) shift flip
    set x [lindex $spines($region) 0]
    set index 0
    foreach net [lrange $spines($region) 1 end] {
        set spine_x($net) [expr {$x + $index * $pitch}]
        incr index
    }

    foreach zone $zones($region) {
        dict for {net track_y} $tracks($zone) {
            if {![info exists reach($zone,$net)]} continue
            set xs $reach($zone,$net)
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            if {[info exists spine_x($net)]} {
                set low [expr {min($low, $spine_x($net))}]
                via via2 $spine_x($net) $track_y
                lappend spine_ys($net) $track_y
            } elseif {[llength [lsearch -all -glob [array names reach] *,$net]] > 1} {
                error "net $net of $region spans zones but has no spine"
            }
            rect m2 [expr {$low - 0.15}] [expr {$track_y - $track_width / 2.0}] \
                [expr {$high + 0.15}] [expr {$track_y + $track_width / 2.0}]
        }
    }

    foreach net [array names spine_x] {
        if {![info exists spine_ys($net)]} continue
        set ys $spine_ys($net)
        if {[dict exists $channel_nets $net]} {
            set channel_track [dict get $channel_nets $net]
            lappend ys $channel_track
            via via2 $spine_x($net) $channel_track
            lappend channel_reach($net) [layout_x $spine_x($net)]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]

        # A spine that meets one track only (idac) is stretched to the metal3 minimum area
        set high [expr {max($high, $low + 0.5)}]
        rect m3 [expr {$spine_x($net) - 0.15}] [expr {$low - 0.2}] \
            [expr {$spine_x($net) + 0.15}] [expr {$high + 0.2}]
        set spine_end($net) [list [layout_x $spine_x($net)] $low]
    }
    set shift 0
    set flip 1
}

proc label_on {name layer x y} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Place the four input cells side by side around the spines of the mirror.
# Cells 1 and 2 are flipped, so that every cell turns its spines towards the
# mirror and the fb lines of the inner cells cross no cell at all.
box values 0 0 0 0
load wta_core -silent
box values 0 0 0 0
puts "wta_core: placing four input cells"
set mirror_right [expr {[llength $mirror_nets] * $pitch}]
set placement(cell2) {-2.9 -1}
set placement(cell3) [list [expr {$mirror_right + 2.0}] 1]
set placement(mirror) {0 1}
set top 0
foreach index {2 1 3 4} {
    lassign $placement(cell$index) shift flip
    set top [expr {max($top, [wta_cell $index 0])}]
    set next [expr {$shift + $flip * ($row_right(cell$index) + 3.0)}]
    switch $index {
        2 {set placement(cell1) [list $next -1]}
        3 {set placement(cell4) [list $next 1]}
    }
}
set shift 0
set flip 1

# Stack the channel tracks between the cells and the mirror, with the fb lines
# spaced wider and away from the bias line
set channel_nets [dict create]
set track_y [expr {$top + 1.5}]
foreach net {ibias vdd sum vss fb1 fb2 fb3 fb4} {
    dict set channel_nets $net $track_y
    set track_y [expr {$track_y + ([string match fb* $net] ? 2 : 1) * $pitch}]
}

puts "wta_core: placing the collecting mirror"
pmirror $mirror_right [expr {$track_y + 0.6}]

puts "wta_core: drawing tracks and spines"
foreach region {cell1 cell2 cell3 cell4 mirror} {
    finish_region $region
}
dict for {net track_y} $channel_nets {
    set low [tcl::mathfunc::min {*}$channel_reach($net)]
    set high [tcl::mathfunc::max {*}$channel_reach($net)]
    rect m2 [expr {$low - 0.15}] [expr {$track_y - 0.15}] [expr {$high + 0.15}] [expr {$track_y + 0.15}]
}

# Label the ports
puts "wta_core: labelling ports"
foreach net {vdd vss ibias} {
    label_on $net m2 [expr {[lindex $channel_reach($net) 0] + $pitch / 2.0}] [dict get $channel_nets $net]
}
foreach net {in1 in2 in3 in4 hot1 hot2 hot3 hot4 idac} {
    lassign $spine_end($net) spine_x spine_y
    label_on $net m3 $spine_x [expr {$spine_y - 0.1}]
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "wta_core: %.1f x %.1f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
file mkdir build/layout
gds write build/layout/wta_core.gds
puts "wta_core: wrote build/layout/wta_core.gds"
quit -noprompt
