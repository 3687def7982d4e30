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

# Replaces what lies between the begin marker and the end marker of a file, keeping both
proc replace_section {path begin end body} {
    set text [read_file $path]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { fail "$path has no markers '$begin' and '$end'" }
    write_file $path "[string range $text 0 $first-1]$begin\n$body[string range $text $last end]"
}

set intro [join [split $intro \n] { }]
set tables [concat $rows(opatrak) $rows(opatrak_core)]
replace_section $root/README.md "<!-- status: begin -->" "<!-- status: end -->" "$status\n"
replace_section $root/README.md "<!-- results: written by doc/results.tcl -->" "<!-- results end -->" \
    "\n$intro\n\n[markdown_table $tables]\n"
replace_section $root/doc/datasheet.rst ".. results: written by doc/results.tcl" ".. results end" \
    "\n$intro\n\n[rst_table $tables]\n"

puts "results: README.md and doc/datasheet.rst written from the runs of [join $configurations { and }]"
