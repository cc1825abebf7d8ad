# Tests of the readers that the sequencer flow uses, on reports written here

source [file join [file dirname [file normalize [info script]]] .. flow reports.tcl]

# DRC database
test drc-two-items {two DRC items count as two} -body {
  drc_item_count [file join $cases drc_two_items.lyrdb]
} -result 2

test drc-clean {an empty list of items counts as none} -body {
  drc_item_count [file join $cases drc_clean.lyrdb]
} -result 0

test drc-cut-short {a report cut short fails} -body {
  drc_item_count [file join $cases drc_cut_short.lyrdb]
} -returnCodes error -match glob -result {*no list of items*}

test drc-missing {a missing report fails} -body {
  drc_item_count [file join $cases no_such_report.lyrdb]
} -returnCodes error -match glob -result {missing *}

# flow metrics
test metric-final {the final count is read, not an iteration's} -body {
  metric [read_metrics [file join $cases route_metrics.json]] detailedroute__route__drc_errors
} -result 3

test metric-absent {a metric that is not there fails} -body {
  metric [read_metrics [file join $cases route_metrics.json]] detailedroute__antenna__violating__pins
} -returnCodes error -match glob -result {*have no*}

test metric-not-number {a metric that is not a number fails} -body {
  metric [read_metrics [file join $cases route_metrics.json]] detailedroute__route__wirelength
} -returnCodes error -match glob -result {*not a number*}

# timing log
test figure-read {each figure is read under its own name} -body {
  set log "setup_slack_ns = 1.0778\nhold_slack_ns = -0.0150\npower_w = 0.000158"
  list [figure $log setup_slack_ns] [figure $log hold_slack_ns] [figure $log power_w]
} -result {1.0778 -0.0150 0.000158}

test figure-absent {a log without the figure fails} -body {
  figure "setup_slack_ns = 1.0778" hold_slack_ns
} -returnCodes error -match glob -result {no hold_slack_ns*}

test figure-garbled {a figure that is not a number fails} -body {
  figure "hold_slack_ns = INF" hold_slack_ns
} -returnCodes error -match glob -result {no hold_slack_ns*}
