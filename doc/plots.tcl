#!/usr/bin/env tclsh
# Usage: tclsh doc/plots.tcl RUN_FOLDER
# Draws the datasheet's plots (doc/plots/*.png) from the bench tables of a signoff run,
# for example build/signoff/opatrak/spec. Needs ImageMagick for drawing.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]
source [file join $root benches model.tcl]

if {[llength $argv] != 1} { fail "usage: plots.tcl RUN_FOLDER" }
set run [lindex $argv 0]
set output [file join $root doc plots]
file mkdir $output

# PLOT
# One panel of line plots with linear or logarithmic x, grid lines and a legend, drawn as
# ImageMagick vector graphics (MVG), whose renderer keeps colours and polylines.

set width 640
set height 400
set left 70
set right 20
set top 30
set bottom 50

proc nice_ticks {low high count} {
    set span [expr {double($high) - $low}]
    set raw [expr {$span / $count}]
    set magnitude [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} break
    }
    set ticks {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $span} {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-12 * $span ? 0.0 : $value}]
    }
    return $ticks
}

proc label {value} {
    if {abs($value) >= 1e4 || (abs($value) < 1e-2 && $value != 0)} { return [format %.0e $value] }
    return [format %g $value]
}

proc text_at {x y anchor string} {
    set gravity [dict get {start West middle Center end East} $anchor]
    return "push graphic-context\ngravity NorthWest\ntext-anchor $anchor\ntext [format %.1f $x],[format %.1f $y] '$string'\npop graphic-context\n"
}

# series: list of {name colour xs ys ?dashed?}
proc plot {path title xlabel ylabel xrange yrange logx series} {
    global width height left right top bottom
    lassign $xrange xlow xhigh
    lassign $yrange ylow yhigh
    set plot_width [expr {$width - $left - $right}]
    set plot_height [expr {$height - $top - $bottom}]
    if {$logx} {
        set xmap [list apply {{x xlow xhigh left w} {expr {$left + $w * (log10($x) - log10($xlow)) / (log10($xhigh) - log10($xlow))}}}]
    } else {
        set xmap [list apply {{x xlow xhigh left w} {expr {$left + $w * ($x - $xlow) / double($xhigh - $xlow)}}}]
    }
    set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0,0 $width,$height\n"
    append mvg "font DejaVu-Sans\nfont-size 12\n"

    # grid
    if {$logx} {
        set xticks {}
        for {set decade [expr {int(floor(log10($xlow)))}]} {$decade <= int(ceil(log10($xhigh)))} {incr decade} {
            set value [expr {pow(10, $decade)}]
            if {$value >= $xlow && $value <= $xhigh} { lappend xticks $value }
        }
    } else {
        set xticks [nice_ticks $xlow $xhigh 6]
    }
    set yticks [nice_ticks $ylow $yhigh 6]
    append mvg "fill none\nstroke '#dddddd'\nstroke-width 1\n"
    foreach value $xticks {
        set x [{*}$xmap $value $xlow $xhigh $left $plot_width]
        append mvg "line $x,$top $x,[expr {$top + $plot_height}]\n"
    }
    foreach value $yticks {
        set y [expr {$top + $plot_height * ($yhigh - $value) / double($yhigh - $ylow)}]
        append mvg "line $left,$y [expr {$left + $plot_width}],$y\n"
    }
    append mvg "stroke black\nrectangle $left,$top [expr {$left + $plot_width}],[expr {$top + $plot_height}]\n"

    # curves, held inside the panel
    set row 0
    foreach curve $series {
        lassign $curve name colour xs ys dashed
        set dash [expr {$dashed eq "dashed" ? "stroke-dasharray 6 4\n" : "stroke-dasharray none\n"}]
        set points {}
        foreach xv $xs yv $ys {
            if {$logx && $xv <= 0} continue
            set x [{*}$xmap $xv $xlow $xhigh $left $plot_width]
            set y [expr {$top + $plot_height * ($yhigh - $yv) / double($yhigh - $ylow)}]
            set y [expr {min(max($y, $top), $top + $plot_height)}]
            lappend points [format %.2f,%.2f $x $y]
        }
        append mvg "stroke '$colour'\n${dash}stroke-width 1.5\npolyline [join $points { }]\n"
        set ly [expr {$top + 16 + 16 * $row}]
        set lx [expr {$left + $plot_width - 150}]
        append mvg "stroke-width 2\nline $lx,[expr {$ly - 4}] [expr {$lx + 20}],[expr {$ly - 4}]\n"
        incr row
    }

    # labels
    append mvg "stroke none\nfill black\n"
    set row 0
    foreach curve $series {
        set ly [expr {$top + 16 + 16 * $row}]
        set lx [expr {$left + $plot_width - 150}]
        append mvg [text_at [expr {$lx + 26}] $ly start [lindex $curve 0]]
        incr row
    }
    foreach value $xticks {
        append mvg [text_at [{*}$xmap $value $xlow $xhigh $left $plot_width] [expr {$top + $plot_height + 16}] middle [label $value]]
    }
    foreach value $yticks {
        set y [expr {$top + $plot_height * ($yhigh - $value) / double($yhigh - $ylow)}]
        append mvg [text_at [expr {$left - 6}] [expr {$y + 4}] end [label $value]]
    }
    append mvg [text_at [expr {$left + $plot_width / 2.0}] [expr {$height - 10}] middle $xlabel]
    append mvg "font-size 14\n"
    append mvg [text_at [expr {$width / 2.0}] 20 middle $title]
    append mvg "font-size 12\npush graphic-context\ntranslate 18,[expr {$top + $plot_height / 2.0}]\nrotate -90\ntext-anchor middle\ntext 0,0 '$ylabel'\npop graphic-context\n"

    set mvg_path [file rootname $path].mvg
    set channel [open $mvg_path w]
    puts -nonewline $channel $mvg
    close $channel
    exec magick -size ${width}x$height mvg:$mvg_path -strip $path
    file delete $mvg_path
    puts "wrote $path"
}

proc scaled {values factor} {
    set result {}
    foreach value $values { lappend result [expr {$value * $factor}] }
    return $result
}

set colours {tt #1f4e9c ss_cold #2a8a3a ff_hot #c0392b}

# DC CURRENTS
# UP and DN current over the output range at the three corners
set series {}
foreach {corner colour} $colours {
    foreach side {up dn} {
        set table [read_table $run/dc/$corner/dc_$side.dat out current]
        set out [dict get $table out]
        set current [scaled [dict get $table current] 1e6]
        set xs {}
        set ys {}
        foreach x $out y $current {
            lappend xs $x
            lappend ys [expr {abs($y)}]
        }
        lappend series [list "$corner [string toupper $side]" $colour $xs $ys [expr {$side eq "dn" ? "dashed" : "solid"}]]
    }
}
plot $output/dc_currents.png "UP and DN current against the output voltage" "OUT (V)" "current (uA)" {0 2} {96 104} 0 $series

# REPLICA LOOP GAIN
# Idle state, output at VDD/2, at the three corners
set magnitude_series {}
set phase_series {}
foreach {corner colour} $colours {
    set folder $run/loop/${corner}_vpos_0.5
    lassign [loop_gain [read_table $folder/loop_0_v.dat a.re a.im b.re b.im] [read_table $folder/loop_0_i.dat vi.re vi.im]] frequencies gains
    set decibels {}
    set phases {}
    set previous ""
    foreach gain $gains {
        lassign $gain re im
        lappend decibels [expr {20.0 * log10(hypot($re, $im))}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} { set phase [expr {$phase + 360.0 * round(($previous - $phase) / 360.0)}] }
        lappend phases $phase
        set previous $phase
    }
    lappend magnitude_series [list $corner $colour $frequencies $decibels]
    lappend phase_series [list $corner $colour $frequencies $phases]
}
plot $output/replica_loop_gain.png "Replica loop gain, idle, OUT at VDD/2" "frequency (Hz)" "|T| (dB)" {1e3 1e9} {-60 80} 1 $magnitude_series
plot $output/replica_loop_phase.png "Replica loop phase, idle, OUT at VDD/2" "frequency (Hz)" "phase of T (deg)" {1e3 1e9} {-270 45} 1 $phase_series

# FUNCTION
# Current into the loop filter over the second cycle of the leading train (from 90 ns)
# and of the lagging train (from 250 ns), drawn one after the other, tt, VDD/2
set table [read_table $run/function/tt_vpos_0.5/function.dat current]
set times {}
set currents {}
foreach {begin offset} {90e-9 0 250e-9 10e-9} {
    foreach time [dict get $table scale] current [dict get $table current] {
        if {$time >= $begin && $time <= $begin + 10e-9} {
            lappend times [expr {1e9 * ($time - $begin + $offset)}]
            lappend currents [expr {1e6 * $current}]
        }
    }
}
plot $output/function_current.png "Current into the loop filter, +1 ns then -1 ns, tt" "time (ns)" "current (uA)" {0 20} {-150 150} 0 [list [list "tt" "#1f4e9c" $times $currents]]

# NOISE SPECTRUM
# Output noise current with both sources on and OUT held at VDD/2, tt
set table [read_table $run/noise/tt/noise_spectrum.dat spectrum_pa]
plot $output/noise_spectrum.png "Output noise current, both sources on, OUT at VDD/2, tt" "frequency (Hz)" "noise (pA/rtHz)" {1e4 1e8} {0 60} 1 \
    [list [list "tt" "#1f4e9c" [dict get $table scale] [dict get $table spectrum_pa]]]

# MISMATCH SAMPLES
# Ratio error of every fixed-seed sample at tt, sorted and drawn as steps
set errors {}
foreach folder [glob -nocomplain -directory $run/ratio -type d tt_sample_*] {
    lappend errors [ratio_error $folder]
}
if {[llength $errors] < 2} { fail "$run/ratio holds fewer than two mismatch samples" }
set count [llength $errors]
set mean [expr {[tcl::mathop::+ {*}$errors] / $count}]
set squares 0.0
foreach error $errors { set squares [expr {$squares + ($error - $mean) ** 2}] }
set sigma [expr {sqrt($squares / ($count - 1))}]
set ranks {}
set steps {}
set rank 0
foreach error [lsort -real $errors] {
    incr rank
    lappend ranks [expr {$rank - 0.5}] [expr {$rank + 0.5}]
    lappend steps $error $error
}
set limit [expr {ceil(max(abs([lindex $steps 0]), abs([lindex $steps end])))}]
set band {}
foreach {name level} [list "mean + sigma" [expr {$mean + $sigma}] "mean - sigma" [expr {$mean - $sigma}]] {
    lappend band [list $name "#888888" [list 0.5 [expr {$count + 0.5}]] [list $level $level] dashed]
}
plot $output/mismatch_samples.png [format "UP/DN current error of %d mismatch samples at tt, sigma %.2f %%" $count $sigma] \
    "sample, sorted" "(I_UP - I_DN) / mean (%)" [list 0.5 [expr {$count + 0.5}]] [list -$limit $limit] 0 \
    [concat [list [list "tt" "#1f4e9c" $ranks $steps]] $band]

# CHARGE AGAINST PHASE ERROR
# Charge per cycle of each train, transistors (solid) and the model (dashed), OUT at VDD/2,
# at the three corners (model bench), and the model's error at every output position
set charge_series {}
set error_series {}
foreach {corner colour} $colours {
    set rows [lsort -real -index 0 [model_charges $run/model/${corner}_vpos_0.5]]
    set phases [lmap row $rows {expr {1e9 * [lindex $row 0]}}]
    lappend charge_series [list "$corner transistors" $colour $phases [lmap row $rows {expr {1e15 * [lindex $row 1]}}]]
    lappend charge_series [list "$corner model" $colour $phases [lmap row $rows {expr {1e15 * [lindex $row 2]}}] dashed]
    foreach vpos {0 0.5 1} {
        set rows [lsort -real -index 0 [model_charges $run/model/${corner}_vpos_$vpos]]
        lappend error_series [list "$corner vpos $vpos" $colour [lmap row $rows {expr {1e9 * [lindex $row 0]}}] \
            [lmap row $rows {expr {1e15 * ([lindex $row 2] - [lindex $row 1])}}] [expr {$vpos == 0.5 ? "dashed" : "solid"}]]
    }
}
plot $output/model_charge.png "Charge per cycle against phase error, OUT at VDD/2" "phase error (ns)" "charge per cycle (fC)" {-2 2} {-220 220} 0 $charge_series
plot $output/model_error.png "Model less transistors, every corner and output position" "phase error (ns)" "error (fC)" {-2 2} {-6 6} 0 $error_series
