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

# The values of NAME_1 to NAME_count in a parameter dictionary, in order
proc numbered {params path name count} {
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $params ${name}_$index]} { fail "$path has no ${name}_$index" }
        lappend values [dict get $params ${name}_$index]
    }
    return $values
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
# fall and the current's rise and fall through current_level. The current's fall is its
# first fall through the level after the pin's fall and after a rise, and its rise the
# last rise before that fall, so that a turn-on spike that crosses the level and comes
# back is not taken for the rise.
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
            if {$time < $rise} continue
            if {$direction > 0} {
                set current_on $time
            } elseif {$current_on ne "" && $time >= $fall} {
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


# LOOP GAIN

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
