#!/usr/bin/env tclsh
# Usage: tclsh tests/run.tcl
# Known-answer tests of the benches' own measurements (benches/figures.tcl, and the model's
# in benches/model.tcl). A case is a deck in tests/cases, run by ngspice on ideal sources,
# or a folder of written tables.
# Cases named in tests/misses are known misses: they are run and listed, and do not fail.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc expectations {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*#} $line]} {
            continue
        } elseif {[regexp {^\s*(\w+)\s+fails\s*$} $line -> bench]} {
            lappend found [list $bench fails]
        } elseif {[regexp {^\s*(\w+)\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> bench name value tolerance]} {
            lappend found [list $bench $name $value $tolerance]
        } elseif {[string trim $line] ne ""} {
            error "cannot read the expectation '$line'"
        }
    }
    if {![llength $found]} { error "no expectation" }
    return $found
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Every value printed under each name, in order.
proc printed {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)} $line -> name value]} { dict lappend values $name $value }
    }
    return $values
}

# The model's testbench in Icarus, on the case's parameter file and stimulus, with the
# plus-arguments of its file "arguments". Prints window_N = charge per cycle in fC.
proc run_testbench {work} {
    set here [pwd]
    set sources [list [file join $here models opatrak.sv] [file join $here models opatrak_tb.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $work model.vvp] {*}$sources 2>@1} message]} {
        return [list 1 "iverilog failed: $message"]
    }
    set arguments [regexp -all -inline {\S+} [read_file [file join $work arguments]]]
    cd $work
    set status [catch {exec vvp -n model.vvp +params=model_params.txt +stimulus=model_stimulus.txt +result=model_windows.txt {*}$arguments 2>@1} output]
    cd $here
    if {$status || [regexp {FATAL|fatal|ERROR} $output]} { return [list 1 $output] }
    set lines {}
    foreach line [split [string trim [read_file [file join $work model_windows.txt]]] \n] {
        if {![regexp {^(\d+)\s+(\S+)$} $line -> index charge]} { return [list 1 "unreadable result line '$line'"] }
        lappend lines "window_$index = [expr {1e15 * $charge}]"
    }
    return [list 0 [join $lines \n]]
}

proc run_case {case work} {
    file delete -force $work
    file mkdir $work
    if {[file isdirectory $case]} {
        foreach file [glob -nocomplain -directory $case *] {
            if {[file tail $file] ne "expect"} { file copy $file $work }
        }
        set wanted [expectations [split [read_file $case/expect] \n]]
    } else {
        set lines {}
        foreach line [split [read_file $case] \n] {
            if {[regexp {^\*\s*expect\s+(.*)$} $line -> rest]} { lappend lines $rest }
        }
        set wanted [expectations $lines]
        set here [pwd]
        cd $work
        set status [catch {exec ngspice -b [file join $here $case] >& ngspice.log}]
        cd $here
        set log [read_file $work/ngspice.log]
        if {$status || [regexp -line {^(Error|ERROR).*} $log found]} {
            return [list 0 "ngspice failed on the case: [expr {[info exists found] ? $found : {see its log}}]"]
        }
    }
    set problems {}
    foreach bench [lsort -unique [lmap item $wanted {lindex $item 0}]] {
        if {$bench eq "testbench"} {
            lassign [run_testbench $work] status output
        } elseif {$bench in {model_blocks model}} {
            set status [catch {exec tclsh benches/model.tcl $bench $work 2>@1} output]
        } else {
            set status [catch {exec tclsh benches/figures.tcl $bench $work 2>@1} output]
        }
        set values [printed $output]
        foreach item $wanted {
            lassign $item name figure value tolerance
            if {$name ne $bench} continue
            if {$figure eq "fails"} {
                if {!$status} { lappend problems "$bench was expected to fail and printed: [string map {\n {; }} $output]" }
                continue
            }
            if {$status} {
                lappend problems "$bench failed: $output"
                continue
            }
            if {![dict exists $values $figure]} {
                lappend problems "$bench printed no $figure"
                continue
            }
            foreach got [dict get $values $figure] {
                if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
                    lappend problems "$figure = $got, expected $value within $tolerance"
                }
            }
        }
    }
    return [list [expr {![llength $problems]}] [join $problems "; "]]
}

set misses {}
if {[file exists tests/misses]} {
    foreach line [split [read_file tests/misses] \n] {
        if {[regexp {^\s*(\w+)} $line -> name]} { lappend misses $name }
    }
}

set passed 0
set failed 0
set listed 0
foreach case [lsort [glob -directory tests/cases *]] {
    set name [file rootname [file tail $case]]
    if {[catch {run_case $case [file join build tests $name]} result]} { set result [list 0 $result] }
    lassign $result ok why
    if {$ok} {
        incr passed
        puts "pass  $name"
        if {$name in $misses} { puts "      $name passes but is still listed in tests/misses" }
    } else {
        incr failed
        if {$name in $misses} {
            incr listed
            puts "miss  $name (listed in tests/misses): $why"
        } else {
            puts "FAIL  $name: $why"
        }
    }
}
puts "$passed passed, $failed failed"
if {$failed > $listed} { exit 1 }
