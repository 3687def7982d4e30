#!/usr/bin/env tclsh
# usage: tclsh tests/corners.tcl SIGNOFF CONFIG

set signoff [lindex $argv 0]
set config [lindex $argv 1]
if {$signoff eq "" || ![file exists $config]} {
    puts stderr "usage: tclsh tests/corners.tcl SIGNOFF CONFIG"
    exit 2
}

# CROSSINGS
# The corners that the configuration adds to the locked three
set corners {}
set file [open $config]
foreach line [split [read $file] \n] {
    if {[regexp {^name = "([^"]+)"} $line -> name]} {
        lappend corners $name
    }
}
close $file
if {[llength $corners] == 0} {
    puts stderr "corners: no corner found in $config"
    exit 2
}

# Noise and power are set at tt only, and the ratio bench is the mismatch run.
set benches {dc charge loop buffer startup function narrow narrow_function}

set failures 0
set missed 0
foreach corner $corners {
    foreach bench $benches {
        puts "== $bench at $corner"
        # signoff sim exits non-zero when a row is missed, which is a result here
        set status [catch {exec $signoff sim $config $bench --corner $corner 2>@1} output]
        set rows 0
        set misses 0
        foreach line [split $output \n] {
            if {[string match "$bench $corner*" $line]} {
                # the bench's own figures at each output position
                puts $line
            } elseif {[string match "row *" $line]} {
                puts $line
                incr rows
                if {[string match "*, missed on*" $line]} {
                    incr misses
                }
            }
        }
        incr missed $misses
        if {$rows == 0 || ($status != 0 && $misses == 0)} {
            puts $output
            puts "corners: signoff sim $bench --corner $corner did not complete"
            incr failures
        }
    }
}

puts "[llength $corners] corners, [llength $benches] benches: $missed rows missed, $failures runs failed"
exit [expr {$failures > 0}]
