#!/usr/bin/env tclsh
# Usage: tclsh benches/figures.tcl BENCH [FOLDER]
# Reads the tables and the parameter file that the deck of BENCH wrote in FOLDER
# (default $SIGNOFF_DIR) and prints the bench's figures as "name = value".

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# INPUT

proc read_params {path args} {
    if {![file readable $path]} { fail "no parameter file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set params [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            fail "$path: cannot read the line '$line'"
        }
        dict set params $name $value
    }
    foreach name $args {
        if {![dict exists $params $name]} { fail "$path has no $name" }
    }
    return $params
}

# A table from wrdata with wr_singlescale and wr_vecnames. A complex vector has two
# columns under one name, read here as NAME.re and NAME.im.
proc read_table {path args} {
    if {![file readable $path]} { fail "no table $path" }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] < 2 || [string is double -strict [lindex $header 0]]} { fail "$path has no header of vector names" }
    set names scale
    for {set index 1} {$index < [llength $header]} {incr index} {
        set name [lindex $header $index]
        if {$name eq [lindex $header $index+1]} {
            lappend names $name.re $name.im
            incr index
        } else {
            lappend names $name
        }
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set count 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} { fail "$path: a row of [llength $words] values under [llength $names] names" }
        foreach name $names word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                fail "$path: '$word' is not a number"
            }
            dict lappend columns $name $word
        }
        incr count
    }
    if {$count < 2} { fail "$path has fewer than two rows" }
    foreach name $args {
        if {![dict exists $columns $name]} { fail "$path has no column $name" }
    }
    return $columns
}

# WAVEFORM ARITHMETIC

proc interpolate {xs ys x} {
    set count [llength $xs]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < min($first, $last) || $x > max($first, $last)} { fail "$x lies outside the data ($first to $last)" }
    set rising [expr {$last > $first}]
    for {set index 1} {$index < $count} {incr index} {
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        if {($rising && $x1 >= $x) || (!$rising && $x1 <= $x)} {
            if {$x1 == $x0} { return [lindex $ys $index] }
            set share [expr {($x - $x0) / ($x1 - $x0)}]
            return [expr {[lindex $ys $index-1] + $share * ([lindex $ys $index] - [lindex $ys $index-1])}]
        }
    }
    return [lindex $ys end]
}

# Trapezoidal integral of ys over times from start to stop, with the ends interpolated.
proc integrate {times values start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        fail "the window $start to $stop is not inside the run ([lindex $times 0] to [lindex $times end])"
    }
    set sum 0.0
    set previous_time $start
    set previous_value [interpolate $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} continue
        if {$time >= $stop} break
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [interpolate $times $values $stop]
    return [expr {$sum + 0.5 * ($value + $previous_value) * ($stop - $previous_time)}]
}

proc largest_magnitude {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# Time from start until the values stay within tolerance of target for good: the first
# sample after the last one outside the band. A run that ends outside the band gives the
# whole window, from start to the end of the run.
proc settling_time {times values target tolerance start} {
    set end [lindex $times end]
    if {$start >= $end} { fail "the settling window starts at $start, after the run ends at $end" }
    set outside ""
    set settled $start
    foreach time $times value $values {
        if {$time < $start} continue
        if {abs($value - $target) > $tolerance} {
            set outside $time
        } elseif {$outside ne "" && $settled <= $outside} {
            set settled $time
        }
    }
    if {$outside eq ""} { return 0.0 }
    if {$settled <= $outside} { return [expr {$end - $start}] }
    return [expr {$settled - $start}]
}

# Times at which the values cross level, as {time direction} pairs in order, with 1 for a
# rise and -1 for a fall. A value equal to level counts as above it.
proc crossings {times values level} {
    set found {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && ($previous_value < $level) != ($value < $level)} {
            set crossing [expr {$previous_time + ($level - $previous_value) / ($value - $previous_value) * ($time - $previous_time)}]
            lappend found $crossing [expr {$value < $level ? -1 : 1}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# The pulses of one side whose pin rises from start to stop, each as the pin's rise and
# fall and the current's rise and fall through their levels. The current's rise is the
# first after the pin's, and its fall the first after both the pin's fall and its own
# rise, each before the pin rises again.
proc switching {side times pins currents pin_level current_level start stop} {
    set pin_edges [crossings $times $pins $pin_level]
    set current_edges [crossings $times $currents $current_level]
    set rises {}
    set falls {}
    foreach {time direction} $pin_edges {
        if {$direction > 0} { lappend rises $time } elseif {[llength $rises]} { lappend falls $time }
    }
    set pulses {}
    set end [lindex $times end]
    foreach rise $rises fall $falls next [lrange $rises 1 end] {
        if {$rise < $start || $rise >= $stop} continue
        if {$fall eq ""} { fail "the $side pin rises at $rise s and never falls" }
        if {$next eq ""} { set next $end }
        set current_on ""
        set current_off ""
        foreach {time direction} $current_edges {
            if {$time >= $next} break
            if {$current_on eq ""} {
                if {$direction > 0 && $time >= $rise} { set current_on $time }
            } elseif {$direction < 0 && $time >= $fall} {
                set current_off $time
                break
            }
        }
        if {$current_on eq ""} { fail "the $side current never reaches half its on-level in the pulse from $rise s" }
        if {$current_off eq ""} { fail "the $side current never falls through half its on-level after the pulse from $rise s" }
        lappend pulses [list $rise $fall $current_on $current_off]
    }
    return $pulses
}

proc figure {name value {note ""}} {
    puts [string trimright [format "%s = %.6g %s" $name $value $note]]
}

# BENCHES

# dc: UP alone and DN alone, each against the voltage that OUT really reached; the
# currents are compared at the same OUT, over the window from lo to hi.
proc currents {folder} {
    set params [read_params $folder/dc.par vdd lo hi]
    set up [read_table $folder/dc_up.dat out current idle]
    set down [read_table $folder/dc_dn.dat out current idle]
    set down_currents {}
    foreach current [dict get $down current] { lappend down_currents [expr {-$current}] }
    dict set down current $down_currents
    return [list $params $up $down]
}

proc bench_dc {folder} {
    lassign [currents $folder] params up down
    foreach name {headroom_lo headroom_hi} {
        if {![dict exists $params $name]} { fail "$folder/dc.par has no $name" }
    }
    set lo [dict get $params lo]
    set hi [dict get $params hi]
    set points {}
    foreach table [list $up $down] {
        foreach out [dict get $table out] {
            if {$out >= $lo && $out <= $hi} { lappend points $out }
        }
    }
    lappend points $lo $hi
    set mismatch 0.0
    set lowest Inf
    set highest -Inf
    foreach out $points {
        set up_current [interpolate [dict get $up out] [dict get $up current] $out]
        set down_current [interpolate [dict get $down out] [dict get $down current] $out]
        set mean [expr {0.5 * ($up_current + $down_current)}]
        if {$mean <= 0} { fail "no pump current at OUT = $out V" }
        set mismatch [expr {max($mismatch, 100.0 * abs($up_current - $down_current) / $mean)}]
        set lowest [expr {min($lowest, $up_current, $down_current)}]
        set highest [expr {max($highest, $up_current, $down_current)}]
    }
    set offsets {}
    foreach table [list $up $down] {
        foreach out [dict get $table out] idle [dict get $table idle] {
            if {$out >= $lo && $out <= $hi} { lappend offsets [expr {$idle - $out}] }
        }
    }
    set headroom [headroom $params $up $down]
    figure mismatch_pct $mismatch
    figure current_min_ua [expr {1e6 * $lowest}]
    figure current_max_ua [expr {1e6 * $highest}]
    figure idle_out_mv [expr {1e3 * [largest_magnitude $offsets]}]
    figure headroom_pct $headroom
}

# Largest change of either current from its own value at VDD/2, in percent of that value,
# over OUT from headroom_lo to headroom_hi.
proc headroom {params up down} {
    set lo [dict get $params headroom_lo]
    set hi [dict get $params headroom_hi]
    set middle [expr {0.5 * [dict get $params vdd]}]
    if {$lo >= $middle || $hi <= $middle} { fail "dc.par: VDD/2 is not between headroom_lo and headroom_hi" }
    set worst 0.0
    foreach table [list $up $down] {
        set outs [dict get $table out]
        set currents [dict get $table current]
        set reference [interpolate $outs $currents $middle]
        if {$reference <= 0} { fail "no pump current at OUT = $middle V" }
        set points [list $lo $hi]
        foreach out $outs {
            if {$out > $lo && $out < $hi} { lappend points $out }
        }
        foreach out $points {
            set change [expr {100.0 * abs([interpolate $outs $currents $out] - $reference) / $reference}]
            set worst [expr {max($worst, $change)}]
        }
    }
    return $worst
}

proc ratio_error {folder} {
    lassign [currents $folder] params up down
    set out [expr {0.5 * [dict get $params vdd]}]
    set up_current [interpolate [dict get $up out] [dict get $up current] $out]
    set down_current [interpolate [dict get $down out] [dict get $down current] $out]
    set mean [expr {0.5 * ($up_current + $down_current)}]
    if {$mean <= 0} { fail "no pump current at OUT = $out V" }
    return [expr {100.0 * ($up_current - $down_current) / $mean}]
}

proc bench_ratio {folder} {
    figure error_pct [ratio_error $folder]
}

# charge: each side's output current against its own pin, and OUT's ripple, besides the
# net charge and power
proc bench_charge {folder} {
    set params [read_params $folder/charge.par vdd start stop cycles period up_level dn_level]
    set table [read_table $folder/charge.dat current supply out idle upcurrent dncurrent uppin dnpin]
    dict with params {}
    if {![string is integer -strict $cycles] || $cycles < 1} { fail "charge.par: cycles must be a whole number, 1 or more" }
    if {$period <= 0 || abs($stop - $start - $cycles * $period) > 1e-6 * $period} {
        fail "charge.par: $cycles cycles of $period s do not fill $start to $stop"
    }
    set times [dict get $table scale]

    # NET CHARGE, POWER AND IDLE
    set charge [integrate $times [dict get $table current] $start $stop]
    set supply [integrate $times [dict get $table supply] $start $stop]
    set offsets {}
    foreach time $times out [dict get $table out] idle [dict get $table idle] {
        if {$time >= $start && $time <= $stop} { lappend offsets [expr {$idle - $out}] }
    }

    # SWITCHING
    foreach side {up dn} {
        set level [dict get $params ${side}_level]
        if {$level <= 0} { fail "charge.par: the [string toupper $side] on-level is $level A" }
        set edges($side) [switching [string toupper $side] $times [dict get $table ${side}pin] [dict get $table ${side}current] \
            [expr {0.5 * $vdd}] [expr {0.5 * $level}] $start $stop]
        if {[llength $edges($side)] != $cycles} {
            fail "[llength $edges($side)] [string toupper $side] pulses start in the measured window of $cycles cycles"
        }
        foreach name {on off} { set delay($side,$name) 0.0 }
        foreach pulse $edges($side) {
            lassign $pulse rise fall current_on current_off
            set delay($side,on) [expr {$delay($side,on) + ($current_on - $rise) / $cycles}]
            set delay($side,off) [expr {$delay($side,off) + ($current_off - $fall) / $cycles}]
        }
    }
    set skew 0.0
    foreach up $edges(up) down $edges(dn) {
        set difference [expr {[lindex $up 3] - [lindex $down 3]}]
        if {abs([lindex $up 0] - [lindex $down 0]) > 0.5 * $period} { fail "the UP and DN pulses do not pair up cycle by cycle" }
        set skew [expr {$skew + $difference / $cycles}]
    }

    # RIPPLE
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set highest($cycle) -Inf
        set lowest($cycle) Inf
    }
    foreach time $times out [dict get $table out] {
        if {$time < $start || $time > $stop} continue
        set cycle [expr {min(int(($time - $start) / $period), $cycles - 1)}]
        set highest($cycle) [expr {max($highest($cycle), $out)}]
        set lowest($cycle) [expr {min($lowest($cycle), $out)}]
    }
    set ripple 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        if {$highest($cycle) < $lowest($cycle)} { fail "no sample of OUT in cycle $cycle of the measured window" }
        set ripple [expr {max($ripple, $highest($cycle) - $lowest($cycle))}]
    }

    figure qnet_fc [expr {1e15 * abs($charge) / $cycles}]
    figure power_mw [expr {-1e3 * $vdd * $supply / ($stop - $start)}]
    figure idle_out_mv [expr {1e3 * [largest_magnitude $offsets]}]
    figure skew_ps [expr {1e12 * abs($skew)}]
    figure skew_signed_ps [expr {1e12 * $skew}] "(UP turns off later when positive)"
    figure ripple_mv [expr {1e3 * $ripple}]
    foreach side {up dn} {
        foreach name {on off} {
            figure delay_${side}_${name}_ps [expr {1e12 * $delay($side,$name)}]
        }
    }
}

# sel_change: the net charge and OUT's movement over each cycle, counted from start, in
# which the SEL pin crosses VDD/2, and the net charge of the steady cycle before it
proc bench_sel_change {folder} {
    set params [read_params $folder/sel_change.par vdd start period]
    set table [read_table $folder/sel_change.dat current out selpin]
    dict with params {}
    if {$period <= 0} { fail "sel_change.par: the period must be positive" }
    set times [dict get $table scale]
    set currents [dict get $table current]
    set outs [dict get $table out]
    set edges [crossings $times [dict get $table selpin] [expr {0.5 * $vdd}]]
    if {[llength $edges] != 4} { fail "the run holds [expr {[llength $edges] / 2}] crossings of VDD/2 by SEL, not two" }

    set previous ""
    foreach {time direction} $edges {
        set cycle [expr {int(floor(($time - $start) / $period))}]
        if {$cycle < 1} { fail "SEL changes at $time s, with no steady cycle before it" }
        if {$previous ne "" && $cycle < $previous + 2} {
            fail "SEL changes in cycles $previous and $cycle, with no steady cycle between them"
        }
        set previous $cycle
        set change [expr {$direction > 0 ? "rise" : "fall"}]
        set level [expr {$direction > 0 ? "low" : "high"}]
        set begin [expr {$start + $cycle * $period}]
        set end [expr {$begin + $period}]
        set charge($change) [integrate $times $currents $begin $end]
        set steady($level) [integrate $times $currents [expr {$begin - $period}] $begin]

        # OUT against its value at the start of the cycle
        set origin [interpolate $times $outs $begin]
        set step($change) [expr {[interpolate $times $outs $end] - $origin}]
        set excursions [list $step($change)]
        foreach time $times out $outs {
            if {$time > $begin && $time < $end} { lappend excursions [expr {$out - $origin}] }
        }
        set peak($change) [largest_magnitude $excursions]
    }

    figure qerr_fc [expr {1e15 * max(abs($charge(rise)), abs($charge(fall)))}]
    foreach change {rise fall} {
        figure qerr_${change}_fc [expr {1e15 * $charge($change)}]
    }
    foreach level {low high} {
        figure qsteady_${level}_fc [expr {1e15 * $steady($level)}]
    }
    foreach change {rise fall} {
        figure out_step_${change}_mv [expr {1e3 * $step($change)}]
        figure out_peak_${change}_mv [expr {1e3 * $peak($change)}]
    }
}

# function: window k of the run holds cycles of one sign of phase error, sign * (-1)^k,
# and its tail. A window of one cycle is the alternating form.
proc bench_function {folder} {
    set params [read_params $folder/function.par start window cycles windows phase sign]
    set table [read_table $folder/function.dat current]
    dict with params {}
    if {![string is integer -strict $cycles] || $cycles < 1} { fail "function.par: cycles must be a whole number, 1 or more" }
    if {![string is integer -strict $windows] || $windows < 2 || $windows % 2} { fail "function.par: windows must be even and 2 or more" }
    if {$window <= 0 || $phase <= 0} { fail "function.par: window and phase must be positive" }
    if {$sign != 1 && $sign != -1} { fail "function.par: sign must be 1 or -1" }
    set times [dict get $table scale]
    set currents [dict get $table current]
    set leading 0.0
    set lagging 0.0
    for {set index 0} {$index < $windows} {incr index} {
        set begin [expr {$start + $index * $window}]
        set charge [integrate $times $currents $begin [expr {$begin + $window}]]
        if {($index % 2 == 0) == ($sign > 0)} {
            set leading [expr {$leading + $charge}]
        } else {
            set lagging [expr {$lagging + $charge}]
        }
    }
    set count [expr {$windows / 2 * $cycles}]
    figure q_lead_fc [expr {1e15 * $leading / $count}]
    figure q_lag_fc [expr {1e15 * $lagging / $count}]
    figure gain_ua [expr {1e6 * ($leading - $lagging) / $count / (2.0 * $phase)}]
}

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
    set knee_levels {}
    for {set index 1} {$index <= $levels} {incr index} {
        if {![dict exists $params level_$index]} { fail "model_blocks.par has no level_$index" }
        lappend knee_levels [dict get $params level_$index]
    }
    set widths {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $params width_$index]} { fail "model_blocks.par has no width_$index" }
        set width [dict get $params width_$index]
        if {$width <= 0 || ($index > 1 && $width <= [lindex $widths end])} { fail "model_blocks.par: widths must be positive and rise" }
        if {$lead + $width >= $slot} { fail "model_blocks.par: width_$index does not fit its slot" }
        lappend widths $width
    }

    # Currents against OUT, UP into OUT and DN out of it, both positive
    set voltages ""
    foreach mode {0 1} {
        foreach side {up dn} {
            set table [read_table $folder/dc_fixed_sel${mode}_$side.dat out current]
            set out [dict get $table out]
            if {$voltages eq ""} {
                set voltages $out
            } elseif {[llength $out] != [llength $voltages]} {
                fail "dc_fixed_sel${mode}_$side.dat has another voltage grid"
            } else {
                foreach a $out b $voltages {
                    if {abs($a - $b) > 1e-6} { fail "dc_fixed_sel${mode}_$side.dat has another voltage grid" }
                }
            }
            set sign [expr {$side eq "up" ? 1.0 : -1.0}]
            set values {}
            foreach current [dict get $table current] { lappend values [expr {$sign * $current}] }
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
            set pin_name $side
            set pins [dict get $table $pin_name]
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
            set switching_charges {}
            foreach width $widths charge $charges {
                lappend switching_charges [expr {$charge - $level * ($width + $delay_off - $delay_on)}]
            }
            dict set delays $mode $side [list $delay_on $delay_off]
            dict set switched $mode $side $switching_charges

            # Knee charge: what a 1 ns pulse with OUT near the rail delivers with IDLE at
            # the set point, less what it delivers with IDLE at OUT's level. The units'
            # joined drain follows OUT into the knee and is given back from IDLE after
            # turn-off. Both runs see the same steps of OUT, whose charge onto this side's
            # output drains cancels, and each is taken from 1 ns into its slot.
            set knee {}
            for {set offset 0} {$offset < $levels} {incr offset} {
                set out [lindex $knee_levels $offset]
                if {$side eq "up"} { set out [expr {$vdd - $out}] }
                set charges {}
                set knee_pins [dict get $knee_table $pin_name]
                set knee_currents [dict get $knee_table $current_name]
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
                    set rise [lindex $edges 0]
                    set fall [lindex $edges 2]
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
    for {set index 0} {$index < $windows} {incr index} {
        set key phase_[expr {$index + 1}]
        if {![dict exists $params $key]} { fail "model.par has no $key" }
        set begin [expr {$start + $index * $window}]
        set transistor [expr {[integrate $times $currents $begin [expr {$begin + $window}]] / $cycles}]
        lappend rows [list [dict get $params $key] $transistor [lindex $model $index]]
    }
    return $rows
}

proc bench_model {folder} {
    set worst -1.0
    foreach row [model_charges $folder] {
        lassign $row phase transistor model
        set error [expr {abs($model - $transistor)}]
        if {$error > $worst} {
            set worst $error
            set worst_phase $phase
        }
    }
    figure error_fc [expr {1e15 * $worst}]
    figure worst_phase_ns [expr {1e9 * $worst_phase}]
}

# Loop gain from a series voltage probe Vi (from the loop's input b to its output a, with
# the shunt current probe off) and a shunt current probe into a (with Vi at 0). The decks
# write a = v(a), b = v(b) and vi = i(Vi), so Tv = -a/b, Ti = -(1 + vi)/vi and
# T = (Tv Ti - 1)/(Tv + Ti + 2).
proc loop_gain {voltage_table current_table} {
    set frequencies [dict get $voltage_table scale]
    if {$frequencies ne [dict get $current_table scale]} { fail "the two probe runs have different frequencies" }
    set gains {}
    foreach ar [dict get $voltage_table a.re] ai [dict get $voltage_table a.im] \
            br [dict get $voltage_table b.re] bi [dict get $voltage_table b.im] \
            ir [dict get $current_table vi.re] ii [dict get $current_table vi.im] {
        lassign [complex_divide [expr {-$ar}] [expr {-$ai}] $br $bi] tvr tvi
        lassign [complex_divide [expr {-1.0 - $ir}] [expr {-$ii}] $ir $ii] tir tii
        set numerator_re [expr {$tvr * $tir - $tvi * $tii - 1.0}]
        set numerator_im [expr {$tvr * $tii + $tvi * $tir}]
        lappend gains [complex_divide $numerator_re $numerator_im [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]]
    }
    return [list $frequencies $gains]
}

proc complex_divide {ar ai br bi} {
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} { fail "a probe quantity is zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

# Phase margin at the first fall of |T| through 1. The phase is unwrapped from the lowest
# frequency, where it is taken between -270 and 90 degrees: a loop whose gain is negative
# there (positive feedback) starts near -180 degrees and gets a margin near 0 or below.
# A loop gain below 1 from the lowest frequency on has no crossover, because the servo is
# not regulating (a latched loop sits at a rail). That loop has no margin, and is given
# -180 degrees, which fails any limit, with a note. A margin is reported within (-180, 180]
# degrees.
proc phase_margin {frequencies gains} {
    set pi [expr {acos(-1)}]
    set previous_phase ""
    foreach frequency $frequencies gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase eq ""} {
            if {$phase > 90.0} { set phase [expr {$phase - 360.0}] }
        } else {
            set phase [expr {$phase + 360.0 * round(($previous_phase - $phase) / 360.0)}]
            if {$previous_magnitude >= 1.0 && $magnitude < 1.0} {
                set share [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
                set crossing [expr {$previous_frequency * pow($frequency / $previous_frequency, $share)}]
                set crossing_phase [expr {$previous_phase + $share * ($phase - $previous_phase)}]
                # A phase that has turned upward past a full turn is the same phase: the
                # margin is taken within (-180, 180] degrees.
                set margin [expr {180.0 + $crossing_phase}]
                set margin [expr {$margin - 360.0 * ceil(($margin - 180.0) / 360.0)}]
                return [list $margin $crossing]
            }
        }
        set previous_phase $phase
        set previous_magnitude $magnitude
        set previous_frequency $frequency
    }
    if {[lindex $gains 0] ne "" && hypot(([lindex $gains 0 0]), ([lindex $gains 0 1])) < 1.0} {
        return {-180.0 ""}
    }
    fail "the loop gain stays above 1 up to [lindex $frequencies end] Hz"
}

proc bench_loop {folder} {
    set params [read_params $folder/loop.par states]
    set states [dict get $params states]
    if {$states < 1 || $states > 3} { fail "loop.par: states must be 1 to 3" }
    for {set state 0} {$state < $states} {incr state} {
        set voltage_table [read_table $folder/loop_${state}_v.dat a.re a.im b.re b.im]
        set current_table [read_table $folder/loop_${state}_i.dat vi.re vi.im]
        set label [lindex {idle {UP alone} {DN alone}} $state]
        lassign [phase_margin {*}[loop_gain $voltage_table $current_table]] margin crossing
        if {$crossing eq ""} {
            figure pm_deg $margin "($label, no crossover: the loop gain is below 1 at every frequency)"
        } else {
            figure pm_deg $margin "($label)"
            figure crossover_mhz [expr {1e-6 * $crossing}] "($label)"
        }
        if {[dict exists $params offset$state]} {
            figure offset_mv [expr {1e3 * [dict get $params offset$state]}] "($label, loop output less OUT at the operating point)"
        }
    }
}

# startup: the sense copies of one UP and one DN unit give the pump current.
proc bench_startup {folder} {
    set params [read_params $folder/startup.par start stop]
    set table [read_table $folder/startup.dat out rep idle upcurrent dncurrent]
    set start [dict get $params start]
    set times [dict get $table scale]
    # A transient that stopped early would settle within a window it never ran.
    set stop [dict get $params stop]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        fail "the run ends at [lindex $times end] s, before its stop at $stop s"
    }
    set bias 0.0
    foreach name {upcurrent dncurrent} {
        set values [dict get $table $name]
        set final [lindex $values end]
        if {$final == 0} { fail "$name ends at zero current" }
        set bias [expr {max($bias, [settling_time $times $values $final [expr {0.01 * abs($final)}] $start])}]
    }
    foreach name {rep idle} {
        set offsets {}
        foreach out [dict get $table out] value [dict get $table $name] { lappend offsets [expr {$value - $out}] }
        set settle($name) [settling_time $times $offsets 0.0 0.005 $start]
    }
    figure bias_us [expr {1e6 * $bias}]
    figure replica_us [expr {1e6 * $settle(rep)}]
    figure buffer_us [expr {1e6 * $settle(idle)}]
}

# noise: every noise generator's density at the output, in V/rtHz on the 1 V/A sense, so
# in A/rtHz. A generator is named after its device with a last part for its kind
# (DEVICE.id, DEVICE_thermal), and the device's own vector holds their root sum of
# squares. Devices are grouped by the block in the third level of their instance path,
# xdut.xpump.BLOCK; those outside xdut are the testbench's own.
proc bench_noise {folder} {
    file delete $folder/noise_devices.dat
    set table [read_table $folder/noise_generators.dat onoise_spectrum]
    set frequencies [dict get $table scale]
    set row ""
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        if {abs([lindex $frequencies $index] - 1e6) < 1} { set row $index }
    }
    if {$row eq ""} { fail "the noise analysis has no point at 1 MHz" }

    # DEVICES
    set devices [dict create]
    foreach name [dict keys $table] {
        if {![regexp {^onoise[._](.+)$} $name -> device] || $device eq "spectrum"} continue
        if {[regexp {^(.+)[._][^._]+$} $name -> parent] && [dict exists $table $parent]} continue
        set density [lindex [dict get $table $name] $row]
        if {$density < 0} { fail "$name is negative at 1 MHz" }
        dict set devices $device [expr {$density * $density}]
    }
    if {![dict size $devices]} { fail "$folder/noise_generators.dat has no device's noise" }

    # BLOCKS
    set blocks {xcore core xbias bias xfilter filter xamp amp xbuf buffer xdrv driver}
    foreach {instance block} $blocks { set power($block) 0.0 }
    set power(bench) 0.0
    set total 0.0
    set lines {}
    foreach device [dict keys $devices] {
        set path [split [regsub {^[a-z]\.} $device ""] .]
        if {[lindex $path 0] ne "xdut"} {
            set block bench
        } elseif {[dict exists $blocks [lindex $path 2]]} {
            set block [dict get $blocks [lindex $path 2]]
        } else {
            fail "the device $device is in no block of the pump"
        }
        set density [dict get $devices $device]
        set power($block) [expr {$power($block) + $density}]
        set total [expr {$total + $density}]
        lappend lines [list $device $block $density]
    }

    # The devices' sum must give the analysis' own total, or a generator has been taken
    # for a device (or missed), and every block figure would be wrong with it.
    set spectrum [lindex [dict get $table onoise_spectrum] $row]
    if {$spectrum <= 0} { fail "no output noise at 1 MHz" }
    if {abs(sqrt($total) / $spectrum - 1.0) > 0.01} {
        fail "the devices' noise adds up to [format %.4g [expr {1e12 * sqrt($total)}]] pA/rtHz, not the analysis' [format %.4g [expr {1e12 * $spectrum}]] pA/rtHz"
    }

    set channel [open $folder/noise_devices.dat w]
    puts $channel "device block density_a2_hz"
    foreach line [lsort -real -decreasing -index 2 $lines] {
        puts $channel [format "%s %s %.6e" {*}$line]
    }
    close $channel

    foreach {instance block} $blocks {
        figure ${block}_pa [expr {1e12 * sqrt($power($block))}]
    }
    figure bench_pa [expr {1e12 * sqrt($power(bench))}] "(the testbench's own resistors)"
    figure sum_pa [expr {1e12 * sqrt($total)}]
}

# MAIN

# Sourced by the datasheet's plot script for its readers and loop-gain code alone
if {[info script] ne $::argv0} return

if {[llength $argv] < 1 || [llength $argv] > 2} { fail "usage: figures.tcl BENCH \[FOLDER\]" }
set bench [lindex $argv 0]
if {[llength $argv] == 2} {
    set folder [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no folder given and SIGNOFF_DIR is not set"
}
switch -- $bench {
    dc { bench_dc $folder }
    ratio { bench_ratio $folder }
    charge { bench_charge $folder }
    function { bench_function $folder }
    loop - buffer { bench_loop $folder }
    startup { bench_startup $folder }
    noise { bench_noise $folder }
    model_blocks { bench_model_blocks $folder }
    model { bench_model $folder }
    sel_change { bench_sel_change $folder }
    default { fail "no bench named $bench" }
}
