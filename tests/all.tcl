package require tcltest
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]]

# scratch files of the tests stay out of the source tree
set scratch [file join [configure -testdir] .. build tests]
file mkdir $scratch
configure -tmpdir $scratch

set cases [file join [configure -testdir] cases]

proc largest_excursion {deck} {
  set log [exec ngspice -b $deck 2>@1]
  if {![regexp -line {^largest_excursion\s*=\s*(\S+)} $log -> value]} {
    error "no largest_excursion in the ngspice log of $deck"
  }
  return $value
}

test channel-amplitude {kchan turns 100 mV into the largest excursion at rx_in} -body {
  set peak [largest_excursion [file join $cases channel_amplitude.sp]]
  expr {abs($peak - 0.1) < 0.002}
} -result 1

test channel-missing-deck {a missing deck fails} -body {
  largest_excursion [file join $cases no_such_deck.sp]
} -returnCodes error -match glob -result *

source [file join [configure -testdir] decode.tcl]
source [file join [configure -testdir] flow_reports.tcl]
source [file join [configure -testdir] det_q_fit.tcl]
source [file join [configure -testdir] window_table.tcl]

test model {behavioural model and short-packet check} -body {
  exec python3 [file join [configure -testdir] model_test.py] 2>@1
} -match glob -result *

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
