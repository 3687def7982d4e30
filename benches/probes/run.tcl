#!/usr/bin/env tclsh
# Usage: tclsh benches/probes/run.tcl PATCH BENCH CORNER [VPOS]
# Copies the committed tree to build/probes/NAME, applies the probe patch there with
# patch -p1, and runs one bench at one corner through signoff sim on the schematic. PATCH
# may be "none" for the tree as committed, on its schematic too.

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: run.tcl PATCH BENCH CORNER \[VPOS\]"
    exit 2
}
lassign $argv patch bench corner vpos
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

set name [expr {$patch eq "none" ? "none" : [file rootname [file tail $patch]]}]
set tree [file join $root build probes $name]
file delete -force $tree
file mkdir $tree

# COPY OF THE TREE
foreach path [split [string trim [exec git ls-files]] \n] {
    file mkdir [file join $tree [file dirname $path]]
    file copy $path [file join $tree $path]
}

# PROBE PATCH
cd $tree
if {$patch ne "none"} {
    if {[catch {exec patch -p1 --forward --input [file join $root $patch] 2>@1} output]} {
        puts stderr "run: the patch does not apply: $output"
        exit 1
    }
}

# ONE BENCH, ONE CORNER
set command [list signoff sim signoff/opatrak.toml $bench --corner $corner --schematic]
if {$vpos ne ""} { lappend command --at vpos=$vpos }
set status [catch {exec {*}$command 2>@1} output]
set printed 0
foreach line [split $output \n] {
    if {[string match "$bench *" $line] || [string match "row *" $line]} {
        puts $line
        incr printed
    }
}
if {!$printed} {
    puts $output
    puts stderr "run: signoff sim printed no figures"
    exit 1
}
