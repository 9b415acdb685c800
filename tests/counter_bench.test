# Tests for the figure reading of scripts/counter_bench.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts counter_bench.tcl]

proc log_text {name} {
    set fh [open [file join $::cases $name] r]
    set text [read $fh]
    close $fh
    return $text
}

test figure-known {the failures line among the bench's other output} -body {
    counter_bench::figure_line [log_text counter_bench_failures.log] failures
} -result {failures = 12}

test figure-zero-padded {a count is printed as a plain number} -body {
    counter_bench::figure_line "failures = 007\n" failures
} -result {failures = 7}

test figure-other-bench {the reset figure is not the bench's} -body {
    counter_bench::figure_line [log_text counter_bench_failures.log] unknown_outputs
} -returnCodes error -result {the simulation printed no unknown_outputs line}

test figure-garbled {an unknown count} -body {
    counter_bench::figure_line [log_text counter_reset_garbled.log] unknown_outputs
} -returnCodes error -result {cannot read 'unknown_outputs = x'}

test figure-negative {a negative count} -body {
    counter_bench::figure_line "failures = -1\n" failures
} -returnCodes error -result {cannot read 'failures = -1'}

test figure-twice {two figure lines} -body {
    counter_bench::figure_line "failures = 0\nfailures = 3\n" failures
} -returnCodes error -result {the simulation printed 2 failures lines}

test figure-empty {a simulation that printed nothing} -body {
    counter_bench::figure_line "" failures
} -returnCodes error -result {the simulation printed no failures line}

test usage {a bench name that does not exist} -body {
    counter_bench::main nokit
} -returnCodes error -match glob -result {usage: *}

cleanupTests
