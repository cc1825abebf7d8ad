# det_q fit on run tables with known answers

source [file join [file dirname [file normalize [info script]]] .. benches det_q_fit.tcl]

# captured runs on the line tcq0 + tau*ln(window/2/distance), misses beyond the balance point
proc det_q_table {path tau window tcq0} {
  set channel [open $path w]
  puts $channel "tcq0 $tcq0\nbracketed 1\nbracket 1e-22\nhalf 0.81"
  puts $channel "offset delay captured resolved det_rst_peak det_end"
  foreach distance {5e-13 1e-14 3e-16 2e-18 4e-20} {
    set delay [expr {$tcq0 + $tau * log($window / 2 / $distance)}]
    puts $channel "-$distance $delay 1 1 0.002 1.62"
    puts $channel "[expr {$distance / 3}] 9.5e-9 0 1 0.001 1.6"
  }
  close $channel
  return $path
}

proc det_q_figures {path} {
  det_q_fit::fit [det_q_fit::read_runs $path]
}

proc near {value expected tolerance} {
  expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test det-q-known {tau, window and failure rate of a table on a known line} -body {
  set figures [det_q_figures [file join $cases det_q_runs_known.dat]]
  list [near [dict get $figures tau_ps] 100 0.01] [near [dict get $figures t0_ps] 10 0.01] \
    [near [dict get $figures wavelets_per_failure_log10] 41.085 0.001] \
    [dict get $figures fit_points] [dict get $figures cleared_misses] \
    [near [dict get $figures miss_det_rst_peak_mv] 2.5 0.001]
} -result {1 1 1 7 0 1}

test det-q-slow {a slow flop: tau 431 ps and window 5.5 ps} -body {
  set figures [det_q_figures [det_q_table [file join $scratch det_q_slow.dat] 431e-12 5.5e-12 656e-12]]
  list [near [dict get $figures tau_ps] 431 0.01] [near [dict get $figures t0_ps] 5.5 0.01] \
    [near [dict get $figures wavelets_per_failure_log10] 11.968 0.001]
} -result {1 1 1}

test det-q-cleared {a miss whose det has fallen is counted} -body {
  set path [file join $scratch det_q_cleared.dat]
  det_q_table $path 50e-12 8e-12 330e-12
  set channel [open $path a]
  puts $channel "1e-17 9.5e-9 0 1 0.002 0.05"
  close $channel
  dict get [det_q_figures $path] cleared_misses
} -result 1

test det-q-missing {a missing run table fails} -body {
  det_q_figures [file join $cases no_such_runs.dat]
} -returnCodes error -match glob -result {*no run table*}

test det-q-garbled {a garbled number fails} -body {
  det_q_figures [file join $cases det_q_runs_garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test det-q-cut {a table cut inside a row fails} -body {
  det_q_figures [file join $cases det_q_runs_cut.dat]
} -returnCodes error -match glob -result {*fields, not 6*}

test det-q-no-tcq0 {a table without the nominal clock-to-Q fails} -body {
  det_q_figures [file join $cases det_q_runs_no_tcq0.dat]
} -returnCodes error -match glob -result {*gives no tcq0*}

test det-q-unbracketed {runs that never bracketed the balance point fail} -body {
  det_q_figures [file join $cases det_q_runs_unbracketed.dat]
} -returnCodes error -match glob -result {*do not bracket*}

test det-q-sparse {fewer than five runs on the line fail} -body {
  det_q_figures [file join $cases det_q_runs_sparse.dat]
} -returnCodes error -match glob -result {*fewer than 5*}

test det-q-post {the post step exits non-zero without a run table} -body {
  set folder [file join $scratch det_q_empty]
  file mkdir $folder
  set env(SIGNOFF_DIR) $folder
  catch {exec tclsh [file join [configure -testdir] .. benches det_q_fit.tcl]} message options
  unset env(SIGNOFF_DIR)
  list [dict get $options -code] [string match *det_q_runs.dat* $message]
} -result {1 1}

# scratch tables of these tests
file delete -force {*}[lmap name {det_q_slow.dat det_q_cleared.dat det_q_empty} {file join $scratch $name}]
