package require tcltest
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]]

set cases [file join [configure -testdir] cases]

proc first_peak {deck} {
  set log [exec ngspice -b $deck 2>@1]
  if {![regexp -line {^first_peak\s*=\s*(\S+)} $log -> value]} {
    error "no first_peak in the ngspice log of $deck"
  }
  return $value
}

test channel-amplitude {kchan turns 100 mV into the first peak at rx_in} -body {
  set peak [first_peak [file join $cases channel_amplitude.sp]]
  expr {abs($peak - 0.1) < 0.002}
} -result 1

test channel-missing-deck {a missing deck fails} -body {
  first_peak [file join $cases no_such_deck.sp]
} -returnCodes error -match glob -result *

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
