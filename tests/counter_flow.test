# Tests for the parts of scripts/counter_flow.tcl that read reports and logs

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
source [file join $root scripts counter_flow.tcl]

proc text_of {folder name} {
    counter_flow::read_text [file join $folder $name]
}

# timing logs

test timing-known {slacks of the routed ss_cold run} -body {
    counter_flow::parse_timing [text_of $fixtures counter_sta_ss_cold.log]
} -result {setup 0.0192 hold 0.8475}

test timing-no-hold {a log without the hold slack} -body {
    counter_flow::parse_timing [text_of $cases counter_sta_no_hold.log]
} -returnCodes error -result {no worst hold slack in the timing log}

test timing-infinite {an unconstrained design reads INF} -body {
    counter_flow::parse_timing [text_of $cases counter_sta_inf.log]
} -returnCodes error -result {worst max slack reads 'INF', not a number}

test timing-unannotated {drivers without parasitics} -body {
    counter_flow::parse_timing [text_of $cases counter_sta_unannotated.log]
} -returnCodes error -result {2 drivers have no routed parasitics}

test timing-error {an OpenSTA error stops the bench} -body {
    counter_flow::parse_timing [text_of $cases counter_sta_error.log]
} -returnCodes error -match glob -result {OpenSTA reported: Error: cannot read*}

test timing-missing {a missing log} -body {
    text_of $cases counter_sta_nokit.log
} -returnCodes error -match glob -result {cannot read */counter_sta_nokit.log}

# route violations

test route-known {three violations in report and log} -body {
    counter_flow::route_violations [text_of $fixtures counter_route_drc.rpt] [text_of $fixtures counter_route.log]
} -result 3

test route-clean {an empty report after a clean last iteration} -body {
    counter_flow::route_violations "" [text_of $cases counter_route_clean.log]
} -result 0

test route-disagree {report and log must agree} -body {
    counter_flow::route_violations [text_of $fixtures counter_route_drc.rpt] [text_of $cases counter_route_clean.log]
} -returnCodes error -result {the DRC report holds 3 violations, the route log 0}

test route-truncated {a record cut before its box} -body {
    counter_flow::route_violations [text_of $cases counter_drc_truncated.rpt] [text_of $fixtures counter_route.log]
} -returnCodes error -result {DRC report record 2 has no bbox line}

test route-garbled {a line that is no part of a record} -body {
    counter_flow::route_violations [text_of $cases counter_drc_garbled.rpt] [text_of $fixtures counter_route.log]
} -returnCodes error -result {DRC report line not understood: %% binary garbage here}

test route-no-count {a log without the router's count} -body {
    counter_flow::route_violations "" [text_of $fixtures counter_sta_ss_cold.log]
} -returnCodes error -result {the route log gives no number of violations}

test route-missing-report {a missing DRC report} -body {
    text_of $cases counter_route_nokit.rpt
} -returnCodes error -match glob -result {cannot read *}

# worst corner of a group

test worst-both-orders {the smaller slow slack, whichever corner holds it} -body {
    list \
        [counter_flow::worst {ss_hot {setup 0.018 hold 0.858} ss_cold {setup 0.031 hold 0.847} ff_cold {setup -0.2 hold -0.1}} slow setup] \
        [counter_flow::worst {ss_hot {setup 0.031 hold 0.847} ss_cold {setup 0.018 hold 0.858} ff_cold {setup -0.2 hold -0.1}} slow setup] \
        [counter_flow::worst {ss_hot {setup 0.018 hold 0.858} ss_cold {setup 0.031 hold 0.847} ff_cold {setup -0.2 hold -0.1}} slow hold] \
        [counter_flow::worst {ss_hot {setup 0.018 hold 0.858} ss_cold {setup 0.031 hold 0.847} ff_cold {setup 0.232 hold 0.257}} fast setup]
} -result {0.018 0.018 0.847 0.232}

test worst-negative {a negative slack wins over a positive one} -body {
    counter_flow::worst {ss_hot {setup 0.018 hold 0.858} ss_cold {setup -0.025 hold 0.847} ff_cold {setup 0.2 hold 0.2}} slow setup
} -result -0.025

test worst-missing-corner {a slow corner without figures} -body {
    counter_flow::worst {ss_hot {setup 0.018 hold 0.858} ff_cold {setup 0.2 hold 0.2}} slow setup
} -returnCodes error -result {no setup slack for ss_cold}

# clock periods

test periods-project {the project's three periods} -body {
    counter_flow::periods [file join $root rtl lapsel_counter_clock.tcl]
} -result {ss_hot 1.137 ss_cold 1.219 ff_cold 0.578}

test periods-missing {a clock file without the fast period} -body {
    counter_flow::periods [file join $cases counter_clock_missing.tcl]
} -returnCodes error -match glob -result {*gives no period_fast_ns}

test periods-unit {a period written with its unit} -body {
    counter_flow::periods [file join $cases counter_clock_unit.tcl]
} -returnCodes error -match glob -result {*gives period_fast_ns = 0.578ns, not a positive number of ns}

cleanupTests
