# DEVICE TABLE
# Sizes in um, as in cells/opatrak_core.spice, and the finger count. A switch or cascode
# row gives the total width of one path's parallel devices. Group switches and cascodes
# keep the replica's finger width, so that the replica matches a group finger for finger.
# A bootstrap row is the MIM that each group path has.
#                   model                          w      l      nf
array set device {
    up_unit        {sky130_fd_pr__pfet_01v8_lvt    90     3      4}
    up_switch      {sky130_fd_pr__pfet_01v8        8      0.15   2}
    up_cascode     {sky130_fd_pr__pfet_01v8_lvt    72     0.8    8}
    up_rswitch     {sky130_fd_pr__pfet_01v8        4      0.15   1}
    up_rcascode    {sky130_fd_pr__pfet_01v8_lvt    36     0.8    4}
    up_bootstrap   {sky130_fd_pr__cap_mim_m3_1     2.45   2.45   1}
    dn_unit        {sky130_fd_pr__nfet_01v8        20     5      2}
    dn_switch      {sky130_fd_pr__nfet_01v8        3      0.15   2}
    dn_cascode     {sky130_fd_pr__nfet_01v8        32     0.8    4}
    dn_rswitch     {sky130_fd_pr__nfet_01v8        1.5    0.15   1}
    dn_rcascode    {sky130_fd_pr__nfet_01v8        16     0.8    2}
    dn_bootstrap   {sky130_fd_pr__cap_mim_m3_1     2.6    2.6    1}
}

# SPACING
set unit_gap 1.0        ;# diffusion to diffusion in a unit row
set path_gap 1.2        ;# between the widest switches or cascodes of two paths
set ring_clear 1.2      ;# guard ring centre line to the nearest gate row
set channel 2.4         ;# between the two guard rings' centre lines
set pin_out 0.6         ;# how far a port wire runs past a guard ring
set cascode_reach 1.8   ;# cascode drain metal above the diffusion edge, over all output straps
set stack_gap 0.3       ;# switch pair to the stack that lifts a source node to its capacitor
set plate_clear 1.55    ;# from that stack to the MIM, so that its third metal is 1.34 clear (capm.11)

# GEOMETRY HELPERS
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Centres are put on the grid before the half widths are added, so that a wire and the
# pads along it come out with the same edges.
proc hwire {layer x1 x2 y width} {
    set y [grid $y]
    set half [expr {$width / 2.0}]
    rect $layer [grid $x1] [expr {$y - $half}] [grid $x2] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set x [grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [grid $y1] [expr {$x + $half}] [grid $y2]
}

proc pad {layer x y width height} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Each cut gets the wider enclosure along the wire that it meets: a via1 sits on
# vertical first metal and horizontal second metal, a via2 on horizontal second metal and
# vertical third metal.
proc via1 {x y} {
    pad via1 $x $y 0.26 0.26
    pad m1 $x $y 0.26 0.32
    pad m2 $x $y 0.32 0.26
}

proc via2 {x y} {
    pad via2 $x $y 0.28 0.28
    pad m2 $x $y 0.37 0.28
    pad m3 $x $y 0.33 0.33
}

# A strap is narrower than its via pads, so pads that come close along it would leave a
# notch between them. Such pads are joined at their own height.
proc strap {y from to vias} {
    hwire m2 $from $to $y 0.14
    set vias [lsort -real $vias]
    foreach left [lrange $vias 0 end-1] right [lrange $vias 1 end] {
        if {$right - $left < 0.7} { hwire m2 $left $right $y 0.26 }
    }
}

# The third metal runs down from the cut to make up the minimum area (met3.6).
proc via3 {x y} {
    pad via3 $x $y 0.32 0.32
    rect m3 [expr {[grid $x] - 0.19}] [expr {[grid $y] - 0.49}] [expr {[grid $x] + 0.19}] [expr {[grid $y] + 0.17}]
    pad m4 $x $y 0.33 0.33
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc bbox_of {layer} {
    select clear
    box values -10000um -10000um 10000um 10000um
    select area $layer
    set found [select bbox]
    select clear
    set result {}
    foreach value $found { lappend result [magic::i2u $value] }
    return $result
}

# DEVICE CELLS
# One cell for each row of the table, drawn by the kit's generator with no guard ring of
# its own. Units and switches have their gate contacts above the channel, cascodes
# below it.
#
# Unit and cascode drains, and cascode sources, get first metal only over the stretch
# where they are wired: full-length metal beside the gates and the other columns would add
# some femtofarads to the joined drains and to OUTU, OUTD and IDLE. Local interconnect
# still runs the whole finger. The generator's viasrc covers the odd columns, which are
# the drains here.
proc contact_stretch {x from to} {
    rect mcon [expr {$x - 0.085}] $from [expr {$x + 0.085}] $to
    rect m1 [expr {$x - 0.115}] [expr {$from - 0.06}] [expr {$x + 0.115}] [expr {$to + 0.06}]
}

proc draw_device {name} {
    global device info
    lassign $device($name) model width length fingers
    set finger [expr {double($width) / $fingers}]
    if {abs([grid $finger] - $finger) > 1e-6} {
        error "$name: finger width $finger um is off the 5 nm grid"
    }

    # The generator alternates the gate contacts of fingers shorter than 0.26 um, which
    # this placement cannot wire, so each such finger is drawn as a device of its own and
    # placed as many times as the table asks.
    set copies 1
    if {$length < 0.26 && $fingers > 1} {
        set copies $fingers
        set fingers 1
    }

    set above [expr {![string match *cascode $name]}]
    set cell opatrak_core_$name
    load $cell
    box values 0 0 0 0
    set unit [string match *unit $name]
    set cascode [string match *cascode $name]
    set drains [expr {$unit || $cascode ? 0 : 100}]
    set sources [expr {$cascode ? 0 : 100}]
    set parameters [dict merge [sky130::${model}_defaults] [dict create \
        w $finger l $length nf $fingers m 1 guard 0 topc $above botc [expr {!$above}] \
        viasrc $drains viadrn $sources viagate 100]]
    sky130::${model}_draw $parameters

    set diffusion [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
    lassign [bbox_of $diffusion] x0 y0 x1 y1
    lassign [bbox_of pc] - gy0 - gy1
    set pitch [expr {($x1 - $x0 - 0.29) / $fingers}]
    set centre [expr {($x0 + $x1) / 2.0}]
    set columns {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend columns [expr {$x0 + 0.145 + $j * $pitch - $centre}]
    }
    set gates {}
    for {set j 0} {$j < $fingers} {incr j} {
        lappend gates [expr {$x0 + 0.145 + ($j + 0.5) * $pitch - $centre}]
    }
    set gate [expr {($gy0 + $gy1) / 2.0}]

    # CONTACT METAL
    set j 0
    foreach column $columns {
        set x [expr {$column + $centre}]
        if {$j % 2 == 1 && $unit} {
            contact_stretch $x [expr {$y0 + 0.12}] [expr {min($y1 - 0.12, $y0 + 1.0)}]
        } elseif {$j % 2 == 1 && $cascode} {
            contact_stretch $x [expr {$y0 + 0.12}] [expr {min($y1 - 0.12, $y0 + $::cascode_reach)}]
        } elseif {$cascode} {
            contact_stretch $x [expr {max($y0 + 0.12, $y1 - 1.0)}] [expr {$y1 - 0.12}]
        }
        incr j
    }

    set step [expr {$x1 - $x0 + 0.4}]
    set info($name) [dict create cell $cell centre $centre gate $gate copies $copies step $step \
        bottom [expr {$y0 - $gate}] top [expr {$y1 - $gate}] width [expr {$copies * $step - 0.4}] \
        columns $columns gates $gates]
}

# The kit's MIM, turned a quarter clockwise so that its bottom plate contact faces the
# cascodes. Boxes are kept in that turned frame, relative to the cell origin.
proc draw_capacitor {name} {
    global device info
    lassign $device($name) model width length
    set cell opatrak_core_$name
    load $cell
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [dict create w $width l $length]]

    set boxes [dict create]
    foreach {key layer grow} {capm mimcap 0 plate m3 0 top mimcc 0.005} {
        lassign [bbox_of $layer] x0 y0 x1 y1
        dict set boxes $key [list [expr {$y0 - $grow}] [expr {-$x1 - $grow}] [expr {$y1 + $grow}] [expr {-$x0 + $grow}]]
    }
    set info($name) [dict merge $boxes [dict create cell $cell]]
}

proc shift_box {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Capacitor with its MIM centred on x and its third metal starting at bottom
proc place_capacitor {name x bottom} {
    global info
    set d $info($name)
    lassign [dict get $d capm] x0 - x1 -
    lassign [dict get $d plate] - y0 - -
    set ox [grid [expr {$x - ($x0 + $x1) / 2.0}]]
    set oy [grid [expr {$bottom - $y0}]]
    box values 0 0 0 0
    getcell [dict get $d cell] 90 child 0 0 parent ${ox}um ${oy}um
    set placed [dict create]
    foreach key {capm plate top} { dict set placed $key [shift_box [dict get $d $key] $ox $oy] }
    return $placed
}

# Diffusion centred on x, gate contacts on y. Even columns, the outer ones, are sources.
# Every second copy is mirrored, so that neighbouring copies face drain to drain and
# the source node keeps away from the joined drain.
proc place {name x y} {
    global info
    set d $info($name)
    set copies [dict get $d copies]
    set oy [grid [expr {$y - [dict get $d gate]}]]
    set y [expr {$oy + [dict get $d gate]}]
    set sources {}
    set drains {}
    set gates {}
    for {set k 0} {$k < $copies} {incr k} {
        set offset [expr {($k - ($copies - 1) / 2.0) * [dict get $d step]}]
        set sense [expr {$k % 2 ? -1 : 1}]
        set ox [grid [expr {$x + $offset - $sense * [dict get $d centre]}]]
        box values 0 0 0 0
        getcell [dict get $d cell] [expr {$sense < 0 ? "h" : "0"}] child 0 0 parent ${ox}um ${oy}um
        set centre [expr {$ox + $sense * [dict get $d centre]}]
        set j 0
        foreach column [dict get $d columns] {
            set column [expr {$centre + $sense * $column}]
            if {$j % 2 == 0} { lappend sources $column } else { lappend drains $column }
            incr j
        }
        foreach gate [dict get $d gates] { lappend gates [expr {$centre + $sense * $gate}] }
    }
    set gates [lsort -real $gates]
    set x [grid $x]
    return [dict create x $x gate $y sources $sources drains $drains gates $gates \
        bottom [expr {$y + [dict get $d bottom]}] top [expr {$y + [dict get $d top]}] \
        width [dict get $d width]]
}

proc gate_bar {placed {left {}} {right {}}} {
    set gates [dict get $placed gates]
    set from [expr {[lindex $gates 0] - 0.145}]
    set to [expr {[lindex $gates end] + 0.145}]
    if {$left ne ""} { set from [expr {min($from, $left)}] }
    if {$right ne ""} { set to [expr {max($to, $right)}] }
    hwire m1 $from $to [dict get $placed gate] 0.23
}

proc span {xs} {
    set sorted [lsort -real $xs]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# SIDE
# Drawn with the guard ring's inner centre line on y = 0 and the units at the top. The DN
# side is the same drawing flipped below the UP side, with the outputs of both sides
# facing each other across a channel.
proc draw_side {side pitch} {
    global info unit_gap ring_clear pin_out
    set cell opatrak_core_$side
    load $cell
    box values 0 0 0 0
    set unit ${side}_unit
    set sign [expr {$side eq "up" ? 1 : -1}]

    # Paths left to right: group A out and idle, replica, group B out and idle
    set paths {A.O A.I R B.O B.I}
    set path_x [dict create A.O [expr {-2 * $pitch}] A.I [expr {-$pitch}] R 0 \
        B.O $pitch B.I [expr {2 * $pitch}]]
    set rail_x [grid [expr {$sign * $pitch / 4.0}]]   ;# other side's rail to the held-on switch
    set replica_x [expr {-$rail_x}]                    ;# replica unit drain down to its switch
    set out_x [grid [expr {-$pitch / 2.0}]]
    set idle_x [expr {-$out_x}]
    set rep_x 0.0

    # CASCODE ROW
    set cascode_gate $ring_clear
    set cascode [dict create]
    set switch [dict create]
    foreach path $paths {
        set kind [expr {$path eq "R" ? "r" : ""}]
        dict set cascode $path [place ${side}_${kind}cascode [dict get $path_x $path] $cascode_gate]
    }

    # SWITCH ROW
    # The switches sit low, close over the cascodes, so that the source nodes stay short.
    # The bootstrap capacitors stand beside them, and the gate lanes pass over the taller.
    set switch_gate 0
    set cascode_top 0
    foreach path $paths {
        set kind [expr {$path eq "R" ? "r" : ""}]
        set d $info(${side}_${kind}switch)
        set top [dict get [dict get $cascode $path] top]
        set switch_gate [expr {max($switch_gate, $top + 1.0 - [dict get $d bottom])}]
        set cascode_top [expr {max($cascode_top, $top)}]
    }
    lassign [dict get $info(${side}_bootstrap) plate] - low - high
    set capacitor_bottom [grid [expr {$cascode_top + 0.6}]]
    set switch_gate [grid $switch_gate]
    set row_top [grid [expr {max($switch_gate, $capacitor_bottom + $high - $low + 0.3)}]]
    set shortest 1e9
    foreach path $paths {
        set kind [expr {$path eq "R" ? "r" : ""}]
        set d $info(${side}_${kind}switch)
        dict set switch $path [place ${side}_${kind}switch [dict get $path_x $path] $switch_gate]
        set shortest [expr {min($shortest, [dict get $d top] - [dict get $d bottom])}]
    }
    set switch_top [dict get [dict get $switch R] top]
    set strap_y [grid [expr {$switch_top - $shortest / 2.0}]]

    # O paths have their capacitor on the left, I paths on the right, so that each lies
    # outside its group's switch pair.
    set facing [dict create A.O -1 A.I 1 B.O -1 B.I 1]
    set stack_x [dict create]
    foreach path [dict keys $facing] {
        set placed [dict get $switch $path]
        dict set stack_x $path [grid [expr {[dict get $placed x] + [dict get $facing $path] * \
            ([dict get $placed width] / 2.0 + $::stack_gap)}]]
    }

    # TRACKS AND UNIT ROW
    set lane_y [list [grid [expr {$row_top + 0.65}]] [grid [expr {$row_top + 1.2}]]]
    set track_y [dict create R [grid [expr {$row_top + 1.85}]] B [grid [expr {$row_top + 2.35}]] \
        A [grid [expr {$row_top + 3.35}]]]
    set tap_y [grid [expr {[dict get $track_y A] + 0.6}]]
    set unit_bottom [grid [expr {$tap_y + 0.55}]]
    set unit_gate [grid [expr {$unit_bottom - [dict get $info($unit) bottom]}]]
    set unit_pitch [expr {[dict get $info($unit) width] + $unit_gap}]
    set units {}
    set groups {D A B R B A D}
    for {set i 0} {$i < 7} {incr i} {
        lappend units [place $unit [expr {($i - 3) * $unit_pitch}] $unit_gate]
    }
    set unit_top [dict get [lindex $units 0] top]
    set rail_y [grid [expr {($unit_bottom + $unit_top) / 2.0}]]
    set bus_y [grid [expr {$unit_gate + 0.6}]]
    set replica_gate_y [grid [expr {$unit_gate + 1.2}]]

    # GUARD RING
    set half_row [expr {3 * $unit_pitch + [dict get $info($unit) width] / 2.0}]
    lassign [dict get $info(${side}_bootstrap) plate] left - right -
    set half_switch [expr {[dict get $info(${side}_switch) width] / 2.0}]
    set half_cluster [expr {2 * $pitch + max($pitch / 2.0, $half_switch + $::stack_gap + $::plate_clear + $right - $left)}]
    set ring_right [grid [expr {max($half_row, $half_cluster) + 1.2}]]
    set ring_left [expr {-$ring_right}]
    set ring_top [grid [expr {$unit_gate + 2.4}]]
    box values ${ring_left}um 0um ${ring_right}um ${ring_top}um
    if {$side eq "up"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    foreach {x1 y1 x2 y2} [list $ring_left 0 $ring_right 0 $ring_left $ring_top $ring_right $ring_top \
            $ring_left 0 $ring_left $ring_top $ring_right 0 $ring_right $ring_top] {
        rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
        if {$y1 == $y2} {
            rect mcon [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y1 + 0.085}]
        } else {
            rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x1 + 0.085}] [expr {$y2 - 0.5}]
        }
    }

    # Without this tap row the lower half of a unit is out of latch-up reach (LU.3).
    if {$side eq "up"} { set tap nsd; set contact nsc } else { set tap psd; set contact psc }
    hwire $tap $ring_left $ring_right $tap_y 0.41
    hwire li $ring_left $ring_right $tap_y 0.17
    rect $contact [expr {$ring_left + 0.5}] [expr {$tap_y - 0.085}] [expr {$ring_right - 0.5}] [expr {$tap_y + 0.085}]

    # UNIT SOURCES AND DUMMIES
    set xs [list $ring_left $ring_right]
    foreach placed $units group $groups {
        lappend xs {*}[dict get $placed sources]
        if {$group ne "D"} continue
        foreach x [dict get $placed drains] {
            vwire m1 $x $unit_bottom $rail_y 0.23
            lappend xs $x
        }
    }
    strap $rail_y $ring_left $ring_right $xs
    foreach x $xs { via1 $x $rail_y }
    gate_bar [lindex $units 0] $ring_left
    gate_bar [lindex $units 6] {} $ring_right

    # JOINED DRAINS
    foreach group {A B R} {
        set y [dict get $track_y $group]
        set xs {}
        foreach placed $units g $groups {
            if {$g ne $group} continue
            foreach x [dict get $placed drains] {
                vwire m1 $x $y [expr {$unit_bottom + 0.3}] 0.23
                via1 $x $y
                lappend xs $x
            }
        }
        switch $group {
            A { set drop [grid [expr {-1.5 * $pitch}]] }
            B { set drop [grid [expr {1.5 * $pitch}]] }
            R { set drop $replica_x }
        }
        lassign [span [concat $xs $drop]] from to
        strap $y [expr {$from - 0.16}] [expr {$to + 0.16}] [concat $xs $drop]
        via2 $drop $y
        vwire m3 $drop $strap_y $y 0.3
        via2 $drop $strap_y
    }

    # UNIT GATES
    set bus_to 0
    foreach placed $units group $groups {
        if {$group eq "D"} continue
        set x [dict get $placed x]
        gate_bar $placed
        if {$group eq "R" && $side eq "up"} {
            vwire m1 $x $unit_gate $replica_gate_y 0.23
            stack $x $replica_gate_y
            vwire m3 $x $replica_gate_y [expr {$ring_top + $pin_out}] 0.3
            continue
        }
        vwire m1 $x $unit_gate $bus_y 0.23
        via1 $x $bus_y
        set bus_to [expr {max($bus_to, $x)}]
    }
    hwire m2 [expr {$ring_left - $pin_out}] [expr {$bus_to + 0.16}] $bus_y 0.14

    # SWITCH SOURCES
    foreach group {A B} {
        set xs {}
        foreach path [list $group.O $group.I] {
            lappend xs {*}[dict get [dict get $switch $path] sources]
        }
        set drop [grid [expr {($group eq "A" ? -1.5 : 1.5) * $pitch}]]
        lassign [span [concat $xs $drop]] from to
        strap $strap_y [expr {$from - 0.16}] [expr {$to + 0.16}] [concat $xs $drop]
        foreach x $xs { via1 $x $strap_y }
    }
    set xs [dict get [dict get $switch R] sources]
    lassign [span [concat $xs $replica_x]] from to
    strap $strap_y [expr {$from - 0.16}] [expr {$to + 0.16}] [concat $xs $replica_x]
    foreach x $xs { via1 $x $strap_y }

    # SWITCH TO CASCODE
    set middle [dict create]
    foreach path $paths {
        set upper [dict get $switch $path]
        set lower [dict get $cascode $path]
        set y [grid [expr {[dict get $lower top] + 0.5}]]
        dict set middle $path $y
        foreach x [dict get $upper drains] { vwire m1 $x $y [dict get $upper bottom] 0.23 }
        foreach x [dict get $lower sources] { vwire m1 $x [expr {[dict get $lower top] - 0.3}] $y 0.23 }
        set xs [concat [dict get $upper drains] [dict get $lower sources]]
        if {[dict exists $stack_x $path]} { lappend xs [dict get $stack_x $path] }
        lassign [span $xs] from to
        hwire m1 [expr {$from - 0.115}] [expr {$to + 0.115}] $y 0.23
    }

    # BOOTSTRAP CAPACITORS
    # The top plate takes the source node from a stack beside the switches, on fourth
    # metal. The bottom plate rises on third metal to the gate lane of the group's other
    # path.
    set lanes [dict create A.O [lindex $lane_y 0] A.I [lindex $lane_y 1] \
        B.I [lindex $lane_y 0] B.O [lindex $lane_y 1]]
    set partner [dict create A.O A.I A.I A.O B.O B.I B.I B.O]
    set taps [dict create]
    foreach path [dict keys $facing] {
        set direction [dict get $facing $path]
        set x [dict get $stack_x $path]
        set y [dict get $middle $path]
        lassign [dict get $info(${side}_bootstrap) capm] left - right -
        set centre [expr {$x + $direction * ($::plate_clear + ($right - $left) / 2.0)}]
        set placed [place_capacitor ${side}_bootstrap $centre $capacitor_bottom]

        stack $x $y
        via3 $x $y
        lassign [dict get $placed top] left bottom right -
        set wire_y [expr {$bottom + 0.15}]
        vwire m4 $x [expr {$y - 0.165}] [expr {$wire_y + 0.15}] 0.3
        hwire m4 $x [expr {$direction < 0 ? $right - 0.3 : $left + 0.3}] $wire_y 0.3

        set other [dict get $partner $path]
        set tab [grid $centre]
        lassign [dict get $placed plate] - - - plate_top
        vwire m3 $tab [expr {$plate_top - 0.3}] [dict get $lanes $other] 0.33
        via2 $tab [dict get $lanes $other]
        dict lappend taps $other $tab
    }

    # SWITCH GATES
    # Both lanes of a group run the same length, over both of its capacitors.
    set ports [dict create]
    foreach group {A B} {
        set end [expr {$group eq "A" ? $ring_left - $pin_out : $ring_right + $pin_out}]
        set xs {}
        foreach path [list $group.O $group.I] {
            lappend xs [dict get [dict get $switch $path] x] {*}[dict get $taps $path]
        }
        lassign [span $xs] from to
        lassign [span [list [expr {$from - 0.185}] [expr {$to + 0.185}] $end]] from to
        foreach path [list $group.O $group.I] {
            set placed [dict get $switch $path]
            set x [dict get $placed x]
            set y [dict get $lanes $path]
            gate_bar $placed
            vwire m1 $x $switch_gate $y 0.23
            via1 $x $y
            hwire m2 $from $to $y 0.14
            dict set ports $path [list m2 $end $y]
        }
    }
    gate_bar [dict get $switch R] $rail_x $rail_x
    stack $rail_x $switch_gate
    vwire m3 $rail_x -0.5 $switch_gate 0.3

    # CASCODE DRAINS
    set lowest [dict get [dict get $cascode R] bottom]
    set strap [dict create out [grid [expr {$lowest + 0.45}]] idle [grid [expr {$lowest + 0.95}]] \
        rep [grid [expr {$lowest + 1.45}]]]
    if {[dict get $strap rep] + 0.16 > $lowest + $::cascode_reach - 0.06} {
        error "the output straps lie above the cascode drain metal"
    }
    foreach path $paths {
        if {[dict get [dict get $cascode $path] top] < [dict get $strap rep] + 0.45} {
            error "$side cascodes are too short for the three output straps"
        }
    }
    foreach {net members drop} [list out {A.O B.O} $out_x idle {A.I B.I} $idle_x rep {R} $rep_x] {
        set y [dict get $strap $net]
        set xs {}
        foreach path $members {
            foreach x [dict get [dict get $cascode $path] drains] {
                via1 $x $y
                lappend xs $x
            }
        }
        lassign [span [concat $xs $drop]] from to
        strap $y [expr {$from - 0.16}] [expr {$to + 0.16}] [concat $xs $drop]
        via2 $drop $y
        vwire m3 $drop -0.5 $y 0.3
    }

    # CASCODE GATES
    set right 0
    foreach path $paths {
        set right [expr {max($right, [lindex [dict get [dict get $cascode $path] gates] end])}]
    }
    set entry [expr {$ring_left + 0.7}]
    hwire m1 $entry [expr {$right + 0.145}] $cascode_gate 0.23
    via1 $entry $cascode_gate
    hwire m2 [expr {$ring_left - $pin_out}] $entry $cascode_gate 0.14

    # PORT POINTS
    dict set ports gate [list m2 [expr {$ring_left - $pin_out}] $bus_y]
    dict set ports cascode [list m2 [expr {$ring_left - $pin_out}] $cascode_gate]
    dict set ports replica_gate [list m3 0 [expr {$ring_top + $pin_out}]]
    dict set ports rail [list m1 $ring_left $ring_top]
    dict set ports out [list m3 $out_x -0.5]
    dict set ports idle [list m3 $idle_x -0.5]
    dict set ports rep [list m3 $rep_x -0.5]
    dict set ports other_rail [list m3 $rail_x -0.5]
    return $ports
}

# TOP
foreach name [array names device] {
    if {[string match *bootstrap $name]} { draw_capacitor $name } else { draw_device $name }
}

# Both sides share one path pitch, so that the channel's wires run straight across. An
# inner capacitor must also keep clear of the replica's third-metal drops, a quarter pitch
# from the centre.
set pitch 2.8
foreach name [array names device] {
    if {[string match *unit $name] || [string match *bootstrap $name]} continue
    set pitch [expr {max($pitch, [dict get $info($name) width] + $path_gap)}]
}
foreach side {up dn} {
    lassign [dict get $info(${side}_bootstrap) capm] left - right -
    set reach [expr {[dict get $info(${side}_switch) width] / 2.0 + $stack_gap + 2 * $plate_clear + $right - $left + 0.15}]
    set pitch [expr {max($pitch, $reach / 0.75)}]
}
set path_pitch [expr {0.04 * ceil($pitch / 0.04 - 1e-9)}]

set up_ports [draw_side up $path_pitch]
set dn_ports [draw_side dn $path_pitch]

load opatrak_core
box values 0 0 0 0
getcell opatrak_core_up child 0 0 parent 0um 0um
getcell opatrak_core_dn v child 0 0 parent 0um -${channel}um

proc top_point {side point} {
    global channel
    lassign $point layer x y
    if {$side eq "dn"} { set y [expr {-$y - $channel}] }
    return [list $layer $x $y]
}

proc pin {name layer x y} {
    pad $layer $x $y 0.3 0.3
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.05}]]um
    label $name c $layer
    port make
}

# CHANNEL
foreach net {idle rep} {
    lassign [top_point up [dict get $up_ports $net]] - x y1
    lassign [top_point dn [dict get $dn_ports $net]] - - y2
    vwire m3 $x $y2 $y1 0.3
}
lassign [top_point up [dict get $up_ports other_rail]] - x y
vwire m3 $x -$channel $y 0.3
stack $x -$channel
lassign [top_point dn [dict get $dn_ports other_rail]] - x y
vwire m3 $x $y 0 0.3
stack $x 0

# PORTS
foreach {side key name} {
    up gate UPG  up replica_gate UPR  up cascode VCU  up rail VDD  up out OUTU
    up A.O UPN_A  up A.I UPI_A  up B.O UPN_B  up B.I UPI_B  up idle IDLE  up rep REP
    dn gate VBN  dn cascode VCD  dn rail VSS  dn out OUTD
    dn A.O DNP_A  dn A.I DNI_A  dn B.O DNP_B  dn B.I DNI_B
} {
    set ports [set ${side}_ports]
    lassign [top_point $side [dict get $ports $key]] layer x y
    pin $name $layer $x $y
}

select top cell
set extent {}
foreach value [box values] { lappend extent [magic::i2u $value] }
puts "core extent (um): $extent"
gds write opatrak_core.gds
quit -noprompt
