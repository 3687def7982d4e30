#!/usr/bin/env tclsh
# Usage: tclsh tests/generate_model_cases.tcl
# Writes the tables of the model bench's known-answer cases in tests/cases (model_*,
# model_blocks_* and testbench_*). Their expect files are written by hand.
set cases [file join [file dirname [file normalize [info script]]] cases]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# COMPARISON
# A constant 5 uA over two 80 ns windows of four cycles is 100 fC a cycle in each. The
# model reads 102 and 97 fC (worst second) or 97 and 102 fC (worst first).
proc comparison {name first second} {
    set folder [file join $::cases $name]
    write_file $folder/model.par [join {"start = 80e-9" "window = 80e-9" "cycles = 4" "windows = 2" "phase_1 = 1e-9" "phase_2 = -2e-9"} \n]
    set lines [list " time current"]
    for {set step 0} {$step <= 260} {incr step} { lappend lines [format "%.6e %.6e" [expr {$step * 1e-9}] 5e-6] }
    write_file $folder/model.dat [join $lines \n]
    write_file $folder/model_windows.txt [format "0 %.6e\n1 %.6e" $first $second]
}
comparison model_worst_second 102e-15 97e-15
comparison model_worst_first 97e-15 102e-15
comparison model_missing_window 97e-15 102e-15
write_file [file join $cases model_missing_window model_windows.txt] "0 9.7e-14"
comparison model_garbled_result 97e-15 102e-15
write_file [file join $cases model_garbled_result model_windows.txt] "0 9.7e-14\n1 nan"

# BLOCK CHARACTERISATION
# Ideal sides: the current is a trapezoid with 40 ps edges, centred delay_on after the
# pin's 50 % point and delay_off after its fall, plus a triangle of charge q after the
# fall. Mode 0: UP 100 uA, on 200 ps, off 150 ps, 3 fC; DN 98 uA, 230 ps, 170 ps, -2 fC.
# Mode 1 halves both currents and moves the delays by 10 ps. The sweeps give each side a
# current that rises by 1 uA a volt, through its level at the set point of 0.9 V. The
# 1 ns pulses with OUT 0.2 V and 0.4 V from the side's rail add knee charges of -4 and
# -0.5 fC (UP) and -5 and -1 fC (DN) to the triangle in the first run of levels, and
# nothing in the second. OUT steps into each level over 100 ps with 300 fF on it.
set vdd 1.8
set slot 10e-9
set lead 2e-9
set widths {0.3e-9 0.5e-9 1e-9}
set levels {0.2 0.4}
set sides {
    0 {up {100e-6 200e-12 150e-12 3e-15 {-4e-15 -0.5e-15}} dn {98e-6 230e-12 170e-12 -2e-15 {-5e-15 -1e-15}}}
    1 {up {50e-6 210e-12 160e-12 3e-15 {-4e-15 -0.5e-15}} dn {49e-6 240e-12 180e-12 -2e-15 {-5e-15 -1e-15}}}
}

proc trapezoid {time centre_on centre_off edge} {
    if {$time <= $centre_on - $edge / 2 || $time >= $centre_off + $edge / 2} { return 0.0 }
    if {$time < $centre_on + $edge / 2} { return [expr {($time - $centre_on + $edge / 2) / $edge}] }
    if {$time > $centre_off - $edge / 2} { return [expr {($centre_off + $edge / 2 - $time) / $edge}] }
    return 1.0
}

proc side_current {mode side out} {
    set level [lindex [dict get $::sides $mode $side] 0]
    return [expr {$level + 1e-6 * ($out - 0.9)}]
}

proc blocks {name {drop_pulse 0}} {
    global vdd slot lead widths levels sides
    set folder [file join $::cases $name]
    set count [llength $widths]
    set level_count [llength $levels]
    set lines [list "vdd = $vdd" "setpoint = 0.9" "slot = $slot" "lead = $lead" "count = $count" "levels = $level_count"]
    for {set index 0} {$index < $count} {incr index} { lappend lines "width_[expr {$index + 1}] = [lindex $widths $index]" }
    for {set index 0} {$index < $level_count} {incr index} { lappend lines "level_[expr {$index + 1}] = [lindex $levels $index]" }
    write_file $folder/model_blocks.par [join $lines \n]

    foreach {mode side} {0 up 0 dn 1 up 1 dn} {
        set lines [list " v-sweep out current"]
        for {set step 1} {$step <= 17} {incr step} {
            set out [expr {0.1 * $step}]
            set current [side_current $mode $side $out]
            lappend lines [format "%.6f %.6f %.9e" $out $out [expr {$side eq "up" ? $current : -$current}]]
        }
        write_file $folder/dc_fixed_sel${mode}_$side.dat [join $lines \n]
    }

    # Pulses: slot 0 quiet, then for each side a pulse that is not measured and the
    # widths. Knees: slot 0 quiet, then for each side a pulse that is not measured and two
    # runs of levels. Each pulse is {rise width current extra}, and
    # each slot has OUT's level.
    foreach mode {0 1} {
        foreach table {pulses knees} {
            set pulses {up {} dn {}}
            set side_slots [expr {$table eq "pulses" ? 1 + $count : 1 + 2 * $level_count}]
            set stop [expr {(1 + 2 * $side_slots) * $slot + 1e-9}]
            set slot_levels {}
            for {set index 0} {$index * $slot <= $stop} {incr index} { lappend slot_levels 0.9 }
            foreach side {up dn} first [list 1 [expr {1 + $side_slots}]] {
                lassign [dict get $sides $mode $side] level delay_on delay_off charge extras
                dict lappend pulses $side [list [expr {$first * $slot + $lead}] 1e-9 $level 0.0]
                if {$table eq "pulses"} {
                    for {set index 0} {$index < $count} {incr index} {
                        if {$drop_pulse && $side eq "dn" && $index == 1} continue
                        dict lappend pulses $side [list [expr {($first + 1 + $index) * $slot + $lead}] [lindex $widths $index] $level 0.0]
                    }
                    continue
                }
                for {set index 0} {$index < 2 * $level_count} {incr index} {
                    set out [lindex $levels [expr {$index % $level_count}]]
                    if {$side eq "up"} { set out [expr {$vdd - $out}] }
                    set extra [expr {$index < $level_count ? [lindex $extras $index] : 0.0}]
                    dict lappend pulses $side [list [expr {($first + 1 + $index) * $slot + $lead}] 1e-9 [side_current $mode $side $out] $extra]
                    lset slot_levels [expr {$first + 1 + $index}] $out
                }
            }

            # Every shape is piecewise linear, so rows at its corners alone are exact
            set times [list 0.0 $stop]
            for {set index 0} {$index * $slot <= $stop} {incr index} { lappend times [expr {$index * $slot}] [expr {$index * $slot + 50e-12}] [expr {$index * $slot + 100e-12}] }
            foreach side {up dn} {
                lassign [dict get $sides $mode $side] level delay_on delay_off
                foreach pulse [dict get $pulses $side] {
                    lassign $pulse rise width
                    set fall [expr {$rise + $width}]
                    foreach corner [list $rise $fall] { lappend times [expr {$corner - 50e-12}] [expr {$corner + 50e-12}] }
                    foreach corner [list [expr {$rise + $delay_on}] [expr {$fall + $delay_off}]] { lappend times [expr {$corner - 20e-12}] [expr {$corner + 20e-12}] }
                    set start [expr {$fall + $delay_off + 300e-12}]
                    lappend times $start [expr {$start + 50e-12}] [expr {$start + 100e-12}]
                }
            }
            set lines [list [expr {$table eq "pulses" ? " time up dn iup idn" : " time up dn iup idn out hold"}]]
            foreach time [lsort -real -unique $times] {
                set row [format %.6e $time]
                # OUT stepped over 100 ps at each slot's start with 300 fF on it: the
                # holding current is a triangle of 300 fF times the step
                set index [expr {int(floor($time / $slot + 1e-9))}]
                set offset [expr {$time - $index * $slot}]
                set previous [lindex $slot_levels [expr {max($index - 1, 0)}]]
                set level [lindex $slot_levels $index]
                if {$index > 0 && $offset < 100e-12 - 1e-15} {
                    set out [expr {$previous + ($level - $previous) * $offset / 100e-12}]
                    set hold [expr {-600e-15 * ($level - $previous) / 100e-12 * (1.0 - abs($offset - 50e-12) / 50e-12)}]
                } else {
                    set out $level
                    set hold 0.0
                }
                set currents {}
                foreach side {up dn} {
                    set pin 0.0
                    set current 0.0
                    lassign [dict get $sides $mode $side] level delay_on delay_off charge
                    foreach pulse [dict get $pulses $side] {
                        lassign $pulse rise width on_level extra
                        set pin [expr {$pin + $vdd * [trapezoid $time $rise [expr {$rise + $width}] 100e-12]}]
                        set current [expr {$current + $on_level * [trapezoid $time [expr {$rise + $delay_on}] [expr {$rise + $width + $delay_off}] 40e-12]}]
                        # switching and knee charge as a 100 ps triangle from 300 ps after the fall
                        set start [expr {$time - ($rise + $width + $delay_off + 300e-12)}]
                        if {$start > 0 && $start < 100e-12} {
                            set current [expr {$current + ($charge + $extra) / 50e-12 * (1.0 - abs($start - 50e-12) / 50e-12)}]
                        }
                    }
                    append row [format " %.6g" $pin]
                    lappend currents $current
                }
                foreach current $currents { append row [format " %.9e" $current] }
                if {$table eq "knees"} { append row [format " %.6f %.9e" $out $hold] }
                lappend lines $row
            }
            write_file $folder/${table}_sel$mode.dat [join $lines \n]
        }
    }
}
blocks model_blocks_ideal
blocks model_blocks_missing_pulse 1

# TESTBENCH
# Constant currents of 100 uA (UP) and 50 uA (DN) at every OUT, no delay and no
# switching charge in mode 0; in mode 1 half of each. Four 1 ns UP pulses a window give
# 100 fC a cycle, four DN pulses -50 fC.
proc testbench_params {path {garble ""}} {
    set lines [list "points 3"]
    foreach v {0.1 0.9 1.7} { lappend lines "$v 100e-6 50e-6 50e-6 25e-6" }
    lappend lines "delays 4" "0 0 0 0" "0 1 0 0" "1 0 0 0" "1 1 0 0" "widths 2" "100 0 0 0 0" "5000 0 0 0 0" \
        "output 0" "knee 0 2" "0.1 0 0" "1.7 0 0" "knee 1 2" "0.1 0 0" "1.7 0 0"
    if {$garble eq "value"} { lset lines 2 "0.9 100e-6 fifty 50e-6 25e-6" }
    if {$garble eq "short"} { set lines [lrange $lines 0 end-1] }
    write_file $path [join $lines \n]
}

proc testbench_stimulus {path {unknown 0}} {
    set lines {}
    foreach window {1 2} side {up dn} {
        for {set cycle 0} {$cycle < 4} {incr cycle} {
            set rise [expr {$window * 80000 + $cycle * 10000 + 2000}]
            lappend lines [format "%d %d %d 0" $rise [expr {$side eq "up"}] [expr {$side eq "dn"}]]
            lappend lines [format "%d 0 0 0" [expr {$rise + 1000}]]
        }
    }
    if {$unknown} { lappend lines "200000 z 0 0" }
    write_file $path [join $lines \n]
}

set arguments "+setpoint=0.9 +start_ps=80000 +window_ps=80000 +restore_from_ps=40000 +restore_to_ps=70000 +windows=2 +cycles=4"
foreach {name garble unknown} {testbench_trains "" 0 testbench_garbled_params value 0 testbench_short_params short 0 testbench_unknown_input "" 1} {
    set folder [file join $cases $name]
    testbench_params $folder/model_params.txt $garble
    testbench_stimulus $folder/model_stimulus.txt $unknown
    set stop [expr {$unknown ? 3 : 2}]
    write_file $folder/arguments [string map [list +windows=2 +windows=$stop] $arguments]
}
set folder [file join $cases testbench_missing_params]
testbench_stimulus $folder/model_stimulus.txt
write_file $folder/arguments $arguments
