#!/usr/bin/env tclsh
# Usage: tclsh benches/figures.tcl BENCH [FOLDER]
# Reads the tables and the parameter file that the deck of BENCH wrote in FOLDER
# (default $SIGNOFF_DIR) and prints the bench's figures as "name = value".

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# BENCHES

# dc: UP alone and DN alone, each against the voltage that OUT really reached; the
# currents are compared at the same OUT, over the window from lo to hi. With neither on,
# the current into OUT over the same window.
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

    # Current into OUT with neither side on
    if {![dict exists $params iref]} { fail "$folder/dc.par has no iref" }
    set off [read_table $folder/dc_off.dat out current]
    set outs [dict get $off out]
    set points [list $lo $hi]
    foreach out $outs {
        if {$out > $lo && $out < $hi} { lappend points $out }
    }
    set leakage {}
    foreach out $points { lappend leakage [interpolate $outs [dict get $off current] $out] }
    set leakage [largest_magnitude $leakage]

    figure mismatch_pct $mismatch
    figure current_min_ua [expr {1e6 * $lowest}]
    figure current_max_ua [expr {1e6 * $highest}]
    figure idle_out_mv [expr {1e3 * [largest_magnitude $offsets]}]
    figure headroom_pct $headroom
    figure off_current_na [expr {1e9 * abs($leakage)}]
    figure off_current_signed_na [expr {1e9 * $leakage}] "(into OUT when positive, UP and DN low)"
    figure iref_v [dict get $params iref]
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

# charge: each side's output current against its own pin, its tail after the pulse and
# OUT's ripple, besides the net charge and power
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
    # TAILS
    # What each side delivers from 2 ns after its pin falls until the pin rises again
    foreach side {up dn} {
        set tail($side) 0.0
        foreach pulse $edges($side) {
            lassign $pulse rise fall
            set late [integrate $times [dict get $table ${side}current] [expr {$fall + 2e-9}] [expr {$rise + $period}]]
            set tail($side) [expr {$tail($side) + $late / $cycles}]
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
    figure tail_up_fc [expr {1e15 * $tail(up)}] "(UP into OUT, from 2 ns after its pin falls)"
    figure tail_dn_fc [expr {1e15 * $tail(dn)}] "(DN out of OUT, from 2 ns after its pin falls)"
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

# function: window k of the run, from start, holds cycles of the phase error phase_k and
# its tail. The gain is taken between the windows of +phase and -phase, and each side's
# own gain against the windows of no phase error where the run has them.
proc bench_function {folder} {
    set params [read_params $folder/function.par start window cycles windows]
    set table [read_table $folder/function.dat current]
    dict with params {}
    if {![string is integer -strict $cycles] || $cycles < 1} { fail "function.par: cycles must be a whole number, 1 or more" }
    if {![string is integer -strict $windows] || $windows < 2} { fail "function.par: windows must be a whole number, 2 or more" }
    if {$window <= 0} { fail "function.par: window must be positive" }
    set phases [numbered $params $folder/function.par phase $windows]
    set times [dict get $table scale]
    set currents [dict get $table current]

    # Charge per cycle for each phase error, averaged over its windows
    set charges [dict create]
    foreach phase $phases {
        set key [format %.6g $phase]
        if {![dict exists $charges $key]} { dict set charges $key {} }
    }
    for {set index 0} {$index < $windows} {incr index} {
        set begin [expr {$start + $index * $window}]
        set charge [expr {[integrate $times $currents $begin [expr {$begin + $window}]] / $cycles}]
        dict lappend charges [format %.6g [lindex $phases $index]] $charge
    }
    set magnitudes [lsort -unique -real [lmap key [dict keys $charges] {expr {abs($key)}}]]
    set magnitudes [lsearch -all -inline -not -exact -real $magnitudes 0.0]
    if {[llength $magnitudes] != 1} { fail "function.par: the windows hold [llength $magnitudes] magnitudes of phase error, not one" }
    set phase [lindex $magnitudes 0]
    foreach name {lead lag zero} key [list [format %.6g $phase] [format %.6g [expr {-$phase}]] 0] {
        if {[dict exists $charges $key]} {
            set values [dict get $charges $key]
            set q($name) [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }
    foreach name {lead lag} {
        if {![info exists q($name)]} { fail "function.par: no window of the $name phase error" }
    }

    figure q_lead_fc [expr {1e15 * $q(lead)}]
    figure q_lag_fc [expr {1e15 * $q(lag)}]
    figure gain_ua [expr {1e6 * ($q(lead) - $q(lag)) / (2.0 * $phase)}]
    if {[info exists q(zero)]} {
        figure q_zero_fc [expr {1e15 * $q(zero)}]
        figure gain_up_ua [expr {1e6 * ($q(lead) - $q(zero)) / $phase}] "(UP's own, from the leading and zero trains)"
        figure gain_dn_ua [expr {1e6 * ($q(zero) - $q(lag)) / $phase}] "(DN's own, from the zero and lagging trains)"
    }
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

# Sourced by the datasheet's plot script, which reads every mismatch sample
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
    sel_change { bench_sel_change $folder }
    default { fail "no bench named $bench" }
}
