#!/usr/bin/env tclsh
# Usage: tclsh doc/results.tcl RUN
# Writes the results tables of README.md and doc/datasheet.rst from the last `signoff run`
# of each configuration (build/signoff/NAME/spec/table.md and report.json). RUN names the
# run in the text, for example "commit 1a2b3c4, make check". The sections between the
# results markers are generated; edit this script, not them.

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 1} {
    puts stderr "usage: results.tcl RUN"
    exit 2
}
set run [lindex $argv 0]

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "no $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Cells of a markdown table row, split on the bars that are not escaped
proc split_row {line} {
    set cells {}
    set cell ""
    set escaped 0
    foreach char [split [string trim $line] ""] {
        if {$escaped} {
            append cell $char
            set escaped 0
        } elseif {$char eq "\\"} {
            append cell $char
            set escaped 1
        } elseif {$char eq "|"} {
            lappend cells [string trim $cell]
            set cell ""
        } else {
            append cell $char
        }
    }
    return [lrange $cells 1 end]
}

# INPUTS
# Each configuration's verdict and table rows, as lists of cells

set configurations {opatrak opatrak_core}
foreach name $configurations {
    set report [json::json2dict [read_file $root/build/signoff/$name/report.json]]
    if {![dict exists $report verdict]} { fail "build/signoff/$name/report.json has no verdict" }
    set verdict($name) [dict get $report verdict]
    if {[dict get $report not_run] ne ""} {
        fail "the run of $name left checks out ([dict get $report not_run]); only a whole run is tabled"
    }
    set rows($name) {}
    set lines [split [string trim [read_file $root/build/signoff/$name/spec/table.md]] \n]
    if {[llength $lines] < 3 || ![string match "| Row | Limit |*" [lindex $lines 0]]} {
        fail "build/signoff/$name/spec/table.md has no table"
    }
    foreach line [lrange $lines 2 end] {
        set cells [split_row $line]
        if {[llength $cells] != 8} { fail "$name: cannot read the table row '$line'" }
        lappend rows($name) $cells
    }
}

# TEXT
set intro "From `signoff run` on signoff/opatrak.toml (verdict SIGNOFF $verdict(opatrak)) and\
signoff/opatrak_core.toml (verdict SIGNOFF $verdict(opatrak_core)), $run, at the corners tt\
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V,\
125 C, low), and at output positions vpos 0, 0.5 and 1 (OUT at 0.5 V, VDD/2 and\
VDD - 0.5 V) where a row runs them. Every row simulates the extracted core (Magic, capacitance\
only) with the other blocks as schematics, which the status column calls the schematic.\
The core's own row, core_mismatch, runs in the same way in the second configuration."

proc markdown_table {rows} {
    set text "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    foreach cells $rows {
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

proc rst_table {rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: 40 14 10 8 16 8\n\n"
    append text "   * - characteristic\n     - limit\n     - worst\n     - unit\n     - where\n     - status\n"
    foreach cells $rows {
        lassign $cells row limit worst unit where least greatest status
        if {$worst eq ""} { set worst "not measured" }
        append text "   * - $row\n     - $limit\n     - $worst\n     - $unit\n     - $where\n     - $status\n"
    }
    return $text
}

# Status lines: the verdicts, what ran extracted, and the pending list's keys
set pending {}
foreach line [split [read_file $root/signoff/pending] \n] {
    if {[regexp {^(\S+)\s} $line -> key]} { lappend pending $key }
}
set status "Verdict: SIGNOFF $verdict(opatrak) on signoff/opatrak.toml and SIGNOFF\
$verdict(opatrak_core) on signoff/opatrak_core.toml ($run); only SIGNOFF PASS is signed off.  \n"
append status "Extracted: the core (opatrak_core, Magic, capacitance only), in every row; the other\
blocks run as schematics.  \n"
append status "Pending (signoff/pending): [join $pending {, }]."

# README.md
set begin "<!-- status: begin -->"
set end "<!-- status: end -->"
set readme [read_file $root/README.md]
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} { fail "README.md has no status markers" }
write_file $root/README.md "[string range $readme 0 $first-1]$begin\n$status\n[string range $readme $last end]"

set begin "<!-- results: written by doc/results.tcl -->"
set end "<!-- results end -->"
set readme [read_file $root/README.md]
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} { fail "README.md has no results markers" }
set section "$begin\n\n[join [split $intro \n] { }]\n\n[markdown_table [concat $rows(opatrak) $rows(opatrak_core)]]\n"
write_file $root/README.md "[string range $readme 0 $first-1]$section[string range $readme $last end]"

# doc/datasheet.rst
set begin ".. results: written by doc/results.tcl"
set end ".. results end"
set sheet [read_file $root/doc/datasheet.rst]
set first [string first $begin $sheet]
set last [string first $end $sheet]
if {$first < 0 || $last < $first} { fail "doc/datasheet.rst has no results markers" }
set section "$begin\n\n[join [split $intro \n] { }]\n\n[rst_table [concat $rows(opatrak) $rows(opatrak_core)]]\n"
write_file $root/doc/datasheet.rst "[string range $sheet 0 $first-1]$section[string range $sheet $last end]"

puts "results: README.md and doc/datasheet.rst written from the runs of [join $configurations { and }]"
