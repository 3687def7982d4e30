#!/usr/bin/env tclsh
# Usage: tclsh benches/model.tcl, as signoff's model bench (SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR, SIGNOFF_VDD, and SIGNOFF_VPOS and SIGNOFF_SEL if set), or
# tclsh benches/model.tcl model_blocks|model FOLDER for the figures of a folder's tables

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches waveform.tcl]

proc environment {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default ne ""} { return $default }
    fail "$name is not set"
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Starts a deck in the run folder and returns its channel; spice_finish waits for it.
# ngspice's exit status misses some failures, so its log is searched as well.
proc spice_start {name text} {
    write_file $::folder/$name.sp $text
    return [open "|ngspice -b -o $name.log $name.sp 2>@1" r]
}

proc spice_finish {name channel} {
    set printed [read $channel]
    set status [catch {close $channel} message]
    set channel [open $::folder/$name.log a+]
    puts -nonewline $channel $printed
    seek $channel 0
    set log [read $channel]
    close $channel
    if {$status || [regexp -line {^(Error|ERROR|error).*$} $log found] || [regexp -line {^.*(singular matrix|Timestep too small|failed).*$} $log found]} {
        fail "$name.sp: [expr {[info exists found] ? $found : $message}] (see $name.log)"
    }
    return $log
}

proc format_pwl {points} {
    set lines {}
    set line "+"
    foreach {time value} $points {
        append line [format " %.6e %.6g" $time $value]
        if {[string length $line] > 200} {
            lappend lines $line
            set line "+"
        }
    }
    if {$line ne "+"} { lappend lines $line }
    return [join $lines \n]
}

# A pin's source: 100 ps edges centred on the given 50 % times, rising first
proc pin_pwl {edges vdd} {
    set points [list 0 0]
    foreach {rise fall} $edges {
        lappend points [expr {$rise - 50e-12}] 0 [expr {$rise + 50e-12}] $vdd
        lappend points [expr {$fall - 50e-12}] $vdd [expr {$fall + 50e-12}] 0
    }
    return [format_pwl $points]
}

# The UP and DN pins' sources, each through 1 kohm
proc pin_sources {up_edges dn_edges vdd} {
    return "* PULSES\nVUP upsource 0 pwl(\n[pin_pwl $up_edges $vdd] )\nRUP upsource up 1k\nVDN dnsource 0 pwl(\n[pin_pwl $dn_edges $vdd] )\nRDN dnsource dn 1k"
}

# A deck of pulses of one side at a time in both modes, with the side currents sensed,
# OUT held by the holding lines and the measure lines run before the pulses
proc side_deck {title up_edges dn_edges idle holding measure runs} {
    return "* Opatrak model: $title
.param sel=0
$::preamble

[pin_sources $up_edges $dn_edges $::vdd]

XDUT vdd 0 iref up dn sel out outu outd rep rep idle $idle opatrak_open
VSENSEUP outu out 0
VSENSEDN out outd 0
$holding

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-6
$measure
save v(upsource) v(dnsource) i(vsenseup) i(vsensedn) v(out) i(vhold)
$runs
.endc
.end"
}

# Control lines for each mode, since ngspice does not put a variable into a file name.
# reset drops the options that the option command set, so they are set again after it.
proc pulse_runs {name stop} {
    set lines {}
    foreach mode {0 1} {
        lappend lines "alterparam sel=$mode" reset "option method=gear reltol=1e-6" "tran 10p $stop 0 100p" \
            "let up = v(upsource)" "let dn = v(dnsource)" "let iup = i(vsenseup)" "let idn = i(vsensedn)" \
            "let out = v(out)" "let hold = i(vhold)" "wrdata ${name}_sel$mode.dat up dn iup idn out hold" "destroy all"
    }
    return [join $lines \n]
}

proc sweep_runs {} {
    set lines {}
    foreach mode {0 1} {
        foreach side {up dn} upon {1 0} dnon {0 1} {
            lappend lines "alterparam sel=$mode" "alterparam upon=$upon" "alterparam dnon=$dnon" reset "destroy all" run \
                "let out = v(out)" "let current = i(vout)" "wrdata dc_fixed_sel${mode}_$side.dat out current"
        }
    }
    return [join $lines \n]
}

# CHARACTERISATION AND COMPARISON

# model_blocks: the model's parameters from the block runs. The fixed-gate sweeps give
# each side's current against OUT in both modes; the pulses of one side at a time, OUT
# held at the set point, give the delays from the pin's 50 % point to the current's and
# each width's switching charge, Q(w) - I(setpoint) (w + delay_off - delay_on), and 1 ns
# pulses with OUT held near the side's rail its knee charge. Writes
# model_params.txt in the folder, in the model's format.
proc bench_model_blocks {folder} {
    set params [read_params $folder/model_blocks.par vdd setpoint slot lead count levels]
    dict with params {}
    if {![string is integer -strict $count] || $count < 2} { fail "model_blocks.par: count must be a whole number, 2 or more" }
    if {![string is integer -strict $levels] || $levels < 2} { fail "model_blocks.par: levels must be a whole number, 2 or more" }
    set knee_levels [numbered $params model_blocks.par level $levels]
    set widths [numbered $params model_blocks.par width $count]
    foreach width $widths previous [linsert [lrange $widths 0 end-1] 0 0.0] {
        if {$width <= $previous} { fail "model_blocks.par: widths must be positive and rise" }
        if {$lead + $width >= $slot} { fail "model_blocks.par: the width $width does not fit its slot" }
    }

    # Currents against OUT, UP into OUT and DN out of it, both positive
    set voltages ""
    foreach mode {0 1} {
        foreach side {up dn} {
            set table [read_table $folder/dc_fixed_sel${mode}_$side.dat out current]
            set out [dict get $table out]
            if {$voltages eq ""} { set voltages $out }
            if {[llength $out] != [llength $voltages] || [tcl::mathfunc::max 0 {*}[lmap a $out b $voltages {expr {abs($a - $b)}}]] > 1e-6} {
                fail "dc_fixed_sel${mode}_$side.dat has another voltage grid"
            }
            set sign [expr {$side eq "up" ? 1.0 : -1.0}]
            set values [lmap current [dict get $table current] {expr {$sign * $current}}]
            set level [interpolate $voltages $values $setpoint]
            if {$level <= 0} { fail "the $side current at the set point is not positive in mode $mode: $level A" }
            dict set tables $mode $side $values
            dict set on_levels $mode $side $level
        }
    }
    for {set index 1} {$index < [llength $voltages]} {incr index} {
        if {[lindex $voltages $index] <= [lindex $voltages $index-1]} { fail "the sweep's voltages do not rise" }
    }

    # Pulses: slot 0 quiet, then for each side a pulse that is not measured and count
    # slots of widths with OUT at the set point. Knees: slot 0 quiet, then for each side a
    # pulse that is not measured, two runs of levels slots of 1 ns pulses with OUT held
    # at each level from the side's own rail, IDLE at the set point in the first and at
    # OUT's level in the second.
    set side_slots [expr {1 + 2 * $levels}]
    foreach mode {0 1} {
        set table [read_table $folder/pulses_sel$mode.dat up dn iup idn]
        set times [dict get $table scale]
        set knee_table [read_table $folder/knees_sel$mode.dat up dn iup idn out hold]
        set knee_times [dict get $knee_table scale]

        # Output capacitance: the holding source's charge from 0.5 ns before each slot of
        # the first run of levels to 1 ns into it, against OUT's step, fitted through zero
        set outs [dict get $knee_table out]
        set holds [dict get $knee_table hold]
        set numerator 0.0
        set denominator 0.0
        foreach first [list 2 [expr {2 + $side_slots}]] {
            for {set offset 0} {$offset < $levels} {incr offset} {
                set begin [expr {($first + $offset) * $slot}]
                set step [expr {[interpolate $knee_times $outs [expr {$begin + 1e-9}]] - [interpolate $knee_times $outs [expr {$begin - 1e-9}]]}]
                set charge [expr {-[integrate $knee_times $holds [expr {$begin - 0.5e-9}] [expr {$begin + 1e-9}]]}]
                set numerator [expr {$numerator + $charge * $step}]
                set denominator [expr {$denominator + $step * $step}]
            }
        }
        if {$denominator < 1e-4} { fail "mode $mode: OUT does not step in the runs of levels" }
        dict set capacitances $mode [expr {$numerator / $denominator}]

        foreach side {up dn} current_name {iup idn} first [list 2 [expr {$count + 3}]] knee_first [list 2 [expr {2 + $side_slots}]] {
            set pins [dict get $table $side]
            set currents [dict get $table $current_name]
            set level [dict get $on_levels $mode $side]
            set baseline [integrate $times $currents 0.0 $slot]
            set charges {}
            set on_delays {}
            set off_delays {}
            for {set offset 0} {$offset < $count} {incr offset} {
                set width [lindex $widths $offset]
                set begin [expr {($first + $offset) * $slot}]
                set pulses [switching $side $times $pins $currents [expr {$vdd / 2}] [expr {$level / 2}] $begin [expr {$begin + $slot}]]
                if {[llength $pulses] != 1} { fail "mode $mode: [llength $pulses] $side pulses in the slot from $begin s, not one" }
                lassign [lindex $pulses 0] rise fall current_on current_off
                if {abs($rise - $begin - $lead) > 50e-12 || abs($fall - $rise - $width) > 50e-12} {
                    fail "mode $mode: the $side pulse in the slot from $begin s is not the one set ($rise to $fall s)"
                }
                lappend charges [expr {[integrate $times $currents $begin [expr {$begin + $slot}]] - $baseline}]
                if {$width >= 1e-9} {
                    lappend on_delays [expr {$current_on - $rise}]
                    lappend off_delays [expr {$current_off - $fall}]
                }
            }
            if {![llength $on_delays]} { fail "no pulse of 1 ns or more to take the delays from" }
            set delay_on [expr {[tcl::mathop::+ {*}$on_delays] / [llength $on_delays]}]
            set delay_off [expr {[tcl::mathop::+ {*}$off_delays] / [llength $off_delays]}]
            if {$delay_on < 0 || $delay_off < 0} { fail "mode $mode: a negative $side delay" }
            dict set delays $mode $side [list $delay_on $delay_off]
            dict set switched $mode $side [lmap width $widths charge $charges {expr {$charge - $level * ($width + $delay_off - $delay_on)}}]

            # Knee charge: what a 1 ns pulse with OUT near the rail delivers with IDLE at
            # the set point, less what it delivers with IDLE at OUT's level. The units'
            # joined drain follows OUT into the knee and is given back from IDLE after
            # turn-off. Both runs see the same steps of OUT, whose charge onto this side's
            # output drains cancels, and each is taken from 1 ns into its slot.
            set knee {}
            set knee_pins [dict get $knee_table $side]
            set knee_currents [dict get $knee_table $current_name]
            for {set offset 0} {$offset < $levels} {incr offset} {
                set out [lindex $knee_levels $offset]
                if {$side eq "up"} { set out [expr {$vdd - $out}] }
                set charges {}
                foreach index [list [expr {$knee_first + $offset}] [expr {$knee_first + $levels + $offset}]] {
                    # Only the pin's pulse is checked here: the charge needs no current edge,
                    # and near the rail the current may not reach half its level
                    set begin [expr {$index * $slot}]
                    set edges {}
                    foreach {time direction} [crossings $knee_times $knee_pins [expr {$vdd / 2}]] {
                        if {$time >= $begin && $time < $begin + $slot} { lappend edges $time $direction }
                    }
                    if {[llength $edges] != 4 || [lindex $edges 1] != 1 || [lindex $edges 3] != -1} {
                        fail "mode $mode: no single $side pulse in the slot from $begin s"
                    }
                    lassign $edges rise - fall
                    if {abs($rise - $begin - $lead) > 50e-12 || abs($fall - $rise - 1e-9) > 50e-12} {
                        fail "mode $mode: the $side pulse in the slot from $begin s is not the one set ($rise to $fall s)"
                    }
                    lappend charges [integrate $knee_times $knee_currents [expr {$begin + 1e-9}] [expr {$begin + $slot}]]
                }
                lappend knee [list $out [expr {[lindex $charges 0] - [lindex $charges 1]}]]
            }
            set knee [lsort -real -index 0 $knee]

            # With OUT at the set point the two runs are the same pulse, so the knee charge
            # is zero there by its definition. A set point beyond the levels closes the table.
            set first_out [lindex $knee 0 0]
            set last_out [lindex $knee end 0]
            if {$setpoint > $last_out} { lappend knee [list $setpoint 0.0] }
            if {$setpoint < $first_out} { set knee [linsert $knee 0 [list $setpoint 0.0]] }
            dict set knees $mode $side $knee
        }
    }

    # Parameter file
    set lines [list "points [llength $voltages]"]
    for {set index 0} {$index < [llength $voltages]} {incr index} {
        set row [format %.6f [lindex $voltages $index]]
        foreach mode {0 1} {
            foreach side {up dn} { append row [format " %.9e" [lindex [dict get $tables $mode $side] $index]] }
        }
        lappend lines $row
    }
    lappend lines "delays 4"
    foreach mode {0 1} {
        foreach side {up dn} number {0 1} {
            lassign [dict get $delays $mode $side] delay_on delay_off
            lappend lines [format "%d %d %.3f %.3f" $mode $number [expr {1e12 * $delay_on}] [expr {1e12 * $delay_off}]]
        }
    }
    lappend lines "widths $count"
    for {set index 0} {$index < $count} {incr index} {
        set row [format %.3f [expr {1e12 * [lindex $widths $index]}]]
        foreach mode {0 1} {
            foreach side {up dn} { append row [format " %.6e" [lindex [dict get $switched $mode $side] $index]] }
        }
        lappend lines $row
    }
    set capacitance [expr {([dict get $capacitances 0] + [dict get $capacitances 1]) / 2}]
    if {$capacitance <= 0} { fail "the output capacitance is not positive: $capacitance F" }
    lappend lines [format "output %.6e" $capacitance]
    foreach side {up dn} number {0 1} {
        lappend lines "knee $number [llength [dict get $knees 0 $side]]"
        foreach row0 [dict get $knees 0 $side] row1 [dict get $knees 1 $side] {
            lappend lines [format "%.6f %.6e %.6e" [lindex $row0 0] [lindex $row0 1] [lindex $row1 1]]
        }
    }
    set channel [open $folder/model_params.txt w]
    puts $channel [join $lines \n]
    close $channel

    figure output_ff [expr {1e15 * $capacitance}]
    foreach mode {0 1} suffix {"" _half} {
        foreach side {up dn} {
            lassign [dict get $delays $mode $side] delay_on delay_off
            figure ${side}_current${suffix}_ua [expr {1e6 * [dict get $on_levels $mode $side]}]
            figure ${side}_delay_on${suffix}_ps [expr {1e12 * $delay_on}]
            figure ${side}_delay_off${suffix}_ps [expr {1e12 * $delay_off}]
            figure ${side}_switching${suffix}_fc [expr {1e15 * [lindex [dict get $switched $mode $side] 0]}]
            set edge [expr {$side eq "up" ? [lindex [dict get $knees $mode $side] end 1] : [lindex [dict get $knees $mode $side] 0 1]}]
            figure ${side}_knee${suffix}_fc [expr {1e15 * $edge}]
        }
    }
}

# model: the charge per cycle of each measured window from the transistor run (the load
# current over the window, divided by the cycles) against the model's, and the largest
# difference over the windows.
proc model_charges {folder} {
    set params [read_params $folder/model.par start window cycles windows]
    dict with params {}
    if {![string is integer -strict $cycles] || $cycles < 1} { fail "model.par: cycles must be a whole number, 1 or more" }
    if {![string is integer -strict $windows] || $windows < 1} { fail "model.par: windows must be a whole number, 1 or more" }
    if {$window <= 0} { fail "model.par: window must be positive" }
    set table [read_table $folder/model.dat current]
    set times [dict get $table scale]
    set currents [dict get $table current]

    set path $folder/model_windows.txt
    if {![file readable $path]} { fail "no model result $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set model {}
    foreach line $lines {
        if {![regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> index charge] || ![string is double -strict $charge]
                || [string match -nocase *nan* $charge] || $index != [llength $model]} {
            fail "$path: cannot read the line '$line'"
        }
        lappend model $charge
    }
    if {[llength $model] != $windows} { fail "$path holds [llength $model] windows, not $windows" }

    set rows {}
    set begin $start
    foreach phase [numbered $params model.par phase $windows] charge $model {
        set transistor [expr {[integrate $times $currents $begin [expr {$begin + $window}]] / $cycles}]
        lappend rows [list $phase $transistor $charge]
        set begin [expr {$begin + $window}]
    }
    return $rows
}

proc bench_model {folder} {
    set worst -1.0
    foreach row [model_charges $folder] {
        lassign $row phase transistor model
        set error [expr {abs($model - $transistor)}]
        if {$error > $worst} { lassign [list $error $phase] worst worst_phase }
    }
    figure error_fc [expr {1e15 * $worst}]
    figure worst_phase_ns [expr {1e9 * $worst_phase}]
}

# FIGURES OF A FOLDER, FOR THE KNOWN-ANSWER TESTS
# Sourced by the datasheet's plot script, which reads model_charges alone
if {[info script] ne $::argv0} return
if {[llength $argv] == 2 && [lindex $argv 0] in {model_blocks model}} {
    bench_[lindex $argv 0] [lindex $argv 1]
    exit 0
}
if {[llength $argv]} { fail "usage: model.tcl \[model_blocks|model FOLDER\]" }

# BENCH

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd [environment SIGNOFF_VDD]
set vpos [environment SIGNOFF_VPOS 0.5]
set sel [environment SIGNOFF_SEL 0]
if {$sel != 0 && $sel != 1} { fail "SIGNOFF_SEL must be 0 or 1, not $sel" }
set sel [expr {int($sel)}]
set setpoint [expr {0.5 + $vpos * ($vdd - 1.0)}]
set top [file join $root cells opatrak.spice]
cd $folder

set preamble [join [list \
    ".include $header" \
    ".include $netlist" \
    ".include $top" \
    "" \
    "* SUPPLY AND REFERENCE" \
    "VDD vdd 0 {vdd}" \
    "IREF vdd iref 20u" \
    "RREF vdd iref 10meg" \
    "" \
    "* CURRENT SELECT" \
    "VSEL selsource 0 {sel * vdd}" \
    "RSEL selsource sel 1k"] \n]

# The knee pulses and the trains need no operating point, so each runs in a process of
# its own beside the pulses and the sweeps.
set slot 10e-9
set lead 2e-9

# KNEE PULSES
# With OUT near a side's rail its cascode leaves saturation and the units' joined drain
# follows OUT, taking charge that it gives back to IDLE after turn-off. Over a train IDLE
# stays within 50 mV of the set point while OUT swings (ff_hot, vpos 0, first trial), so
# here IDLE is held by a source and the buffer's output is left open. For each side, a
# 1 ns pulse that is not measured, then two runs of 1 ns pulses, one a slot, with OUT
# stepped at each slot's start to each level from the side's rail: IDLE stays at the set
# point in the first run and follows OUT in the second. The levels span the trains' own
# swing, in which OUT keeps about 0.3 V from either rail; nearer the rail the model holds
# the last level's charge.
set levels {0.25 0.3 0.35 0.4 0.45 0.5 0.6}
set level_count [llength $levels]
set side_slots [expr {1 + 2 * $level_count}]
set up_edges {}
set dn_edges {}
set hold [list 0 $setpoint]
set idle [list 0 $setpoint]
foreach side {up dn} first [list 1 [expr {1 + $side_slots}]] {
    set rise [expr {$first * $slot + $lead}]
    lappend ${side}_edges $rise [expr {$rise + 1e-9}]
    for {set index 0} {$index < 2 * $level_count} {incr index} {
        set begin [expr {($first + 1 + $index) * $slot}]
        set rise [expr {$begin + $lead}]
        lappend ${side}_edges $rise [expr {$rise + 1e-9}]
        set level [lindex $levels [expr {$index % $level_count}]]
        if {$side eq "up"} { set level [expr {$vdd - $level}] }
        lappend hold $begin [lindex $hold end] [expr {$begin + 100e-12}] $level
        lappend idle $begin [lindex $idle end] [expr {$begin + 100e-12}] [expr {$index >= $level_count ? $level : $setpoint}]
    }
    set begin [expr {($first + $side_slots) * $slot}]
    lappend hold $begin [lindex $hold end] [expr {$begin + 100e-12}] $setpoint
    lappend idle $begin [lindex $idle end] [expr {$begin + 100e-12}] $setpoint
}
set stop [expr {(1 + 2 * $side_slots) * $slot + 1e-9}]
set knee_run [spice_start knees [side_deck "pulses of one side with OUT held near its rail, IDLE held" \
    $up_edges $dn_edges drive "VHOLD out 0 pwl(\n[format_pwl $hold] )\nVIDLE idle 0 pwl(\n[format_pwl $idle] )" "" \
    [pulse_runs knees $stop]]]

# TRAINS
# As in the function bench: windows of four 100 MHz cycles of one phase error, each
# followed by 40 ns without pulses, the filter capacitor restored to the set point from
# 40 ns to 70 ns of each window. The shorter pulse is 300 ps wide, as from a phase
# detector with a short reset, so that small phase errors give narrow pulses. Both pulses
# of a cycle end together 4 ns into it. Window 0 is not measured; the signs alternate.
set window 80e-9
set cycles 4
set width 300e-12
set phases {0 0.1e-9 -0.1e-9 0.3e-9 -0.3e-9 1e-9 -1e-9 2e-9 -2e-9 0}
set up_edges {}
set dn_edges {}
set events {}
for {set index 0} {$index < [llength $phases]} {incr index} {
    set phase [lindex $phases $index]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set end [expr {$index * $window + $cycle * 10e-9 + 4e-9}]
        set up_rise [expr {$end - $width - max($phase, 0.0)}]
        set dn_rise [expr {$end - $width - max(-$phase, 0.0)}]
        lappend up_edges $up_rise $end
        lappend dn_edges $dn_rise $end
        lappend events [list $up_rise up] [list $dn_rise dn] [list $end off]
    }
}
set stop [expr {[llength $phases] * $window + 1e-9}]
set train_run [spice_start model "* Opatrak model: trains of phase error on the loop filter, transistors
.param sel=$sel
.include [file join $root benches load.inc]
$preamble

[pin_sources $up_edges $dn_edges $vdd]

XDUT vdd 0 iref up dn sel out opatrak
VSENSE out load 0
.ic v(out)=$setpoint v(filter)=$setpoint

* FILTER RESTORED IN EACH TAIL
VSET setpoint 0 $setpoint
VRESTORE restore 0 pulse(0 1 40n 1p 1p 30n 80n)
SRESTORE filter setpoint restore 0 restoring
.model restoring sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense)
option method=gear reltol=1e-6
tran 10p $stop 0 100p
let current = i(vsense)
wrdata model.dat current
.endc
.end"]

set lines [list "start = $window" "window = $window" "cycles = $cycles" "windows = [expr {[llength $phases] - 1}]"]
for {set index 1} {$index < [llength $phases]} {incr index} { lappend lines "phase_$index = [lindex $phases $index]" }
write_file model.par [join $lines \n]

# PULSES OF ONE SIDE, OUT HELD
# The whole pump with OUT held at the set point by a source, in both modes. Slot 0 is
# quiet, then for each side a 1 ns pulse that is not measured and one pulse a slot for
# each width. Each side's first pulse after a long idle time takes back 15 to 20 fC more
# at turn-on (tt, first trial), so every measured pulse follows one of its own side a
# slot earlier, as in a 100 MHz train.
set widths {0.3e-9 0.5e-9 1e-9 2e-9 3e-9}
set count [llength $widths]
set up_edges {}
set dn_edges {}
foreach side {up dn} first [list 1 [expr {$count + 2}]] {
    set rise [expr {$first * $slot + $lead}]
    lappend ${side}_edges $rise [expr {$rise + 1e-9}]
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {($first + 1 + $index) * $slot + $lead}]
        lappend ${side}_edges $rise [expr {$rise + [lindex $widths $index]}]
    }
}
set stop [expr {(3 + 2 * $count) * $slot + 1e-9}]
set log [spice_finish pulses [spice_start pulses [side_deck "UP and DN pulses of one side at a time, OUT held" \
    $up_edges $dn_edges idle "VHOLD out 0 $setpoint" \
    "op\nlet gate = v(xdut.upg)\nprint gate\nlet replica = v(rep)\nprint replica" [pulse_runs pulses $stop]]]]
if {![regexp -line {^gate\s*=\s*(\S+)} $log -> gate] || ![string is double -strict $gate]} { fail "pulses.log: no operating point of the UP gate" }
if {![regexp -line {^replica\s*=\s*(\S+)} $log -> replica] || abs($replica - $setpoint) > 5e-3} {
    fail "pulses.log: the replica drain is not held at the set point"
}

# CURRENTS AGAINST OUT, UP GATE FIXED
# Over one train the 27 kHz filter holds UPG where the replica set it, so the main UP
# units see OUT move with their gate fixed. The bias, core and driver are run with UPR
# and UPG held at the operating point and OUT swept.
set low 0.1
set high [expr {$vdd - 0.1}]
spice_finish currents [spice_start currents "* Opatrak model: each side's current against OUT with the UP gate fixed
.param sel=0 upon=1 dnon=0
$preamble

* STEERING INPUTS
VUP upsource 0 {upon * vdd}
RUP upsource up 1k
VDN dnsource 0 {dnon * vdd}
RDN dnsource dn 1k

* BLOCKS, REPLICA AND IDLE HELD
XBIAS vdd 0 iref vbn vcn vcp vbpa vdio vcu vcd opatrak_bias
XCORE vdd 0 vbn vcd vcu upr upg upn_a upi_a upn_b upi_b dnp_a dni_a dnp_b dni_b out out idle rep opatrak_core
XDRV vdd 0 up dn sel upn_a upi_a upn_b upi_b dnp_a dni_a dnp_b dni_b opatrak_driver
VUPR upr 0 $gate
VUPG upg 0 $gate
VREP rep 0 $setpoint
VIDLE idle 0 pwl(
[format_pwl $idle] )
VOUT out 0 $setpoint
.dc VOUT $low $high 0.02

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
[sweep_runs]
.endc
.end"]

spice_finish knees $knee_run
spice_finish model $train_run

set lines [list "vdd = $vdd" "setpoint = $setpoint" "slot = $slot" "lead = $lead" "count = $count" "levels = $level_count"]
for {set index 0} {$index < $count} {incr index} { lappend lines "width_[expr {$index + 1}] = [lindex $widths $index]" }
for {set index 0} {$index < $level_count} {incr index} { lappend lines "level_[expr {$index + 1}] = [lindex $levels $index]" }
write_file model_blocks.par [join $lines \n]
bench_model_blocks $folder

# MODEL
# The same edges at their 50 % points, as the model's inputs
set up 0
set dn 0
set lines {}
foreach event [lsort -real -index 0 $events] {
    lassign $event time what
    switch -- $what { up { set up 1 } dn { set dn 1 } off { lassign {0 0} up dn } }
    lappend lines [format "%.3f %d %d %d" [expr {1e12 * $time}] $up $dn $sel]
}
write_file model_stimulus.txt [join $lines \n]
file delete -force model_windows.txt
if {[catch {exec iverilog -g2012 -o model.vvp [file join $root models opatrak.sv] [file join $root models opatrak_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n model.vvp +params=model_params.txt +stimulus=model_stimulus.txt +result=model_windows.txt \
        +setpoint=$setpoint +start_ps=[expr {1e12 * $window}] +window_ps=[expr {1e12 * $window}] \
        +restore_from_ps=40000 +restore_to_ps=70000 +windows=[expr {[llength $phases] - 1}] +cycles=$cycles >& model_vvp.log} message]} {
    fail "the model's run failed: $message (see model_vvp.log)"
}
set channel [open model_vvp.log]
if {[regexp -line {^.*(FATAL|fatal|error|Error).*$} [read $channel] found]} { fail "the model's run: $found" }
close $channel

bench_model $folder
