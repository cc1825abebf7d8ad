#!/usr/bin/env tclsh
# Compile a testbench with rx_sequencer, run it in Icarus and pass on its figure lines.
# usage: tclsh tb/run_icarus.tcl TESTBENCH FIGURE

lassign $argv testbench figure
if {$testbench eq "" || $figure eq ""} {
  puts stderr "usage: tclsh tb/run_icarus.tcl TESTBENCH FIGURE"
  exit 2
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/tb"}]
file mkdir $folder
set image [file join $folder $testbench.vvp]

if {[catch {exec iverilog -g2012 -o $image tb/$testbench.sv rtl/rx_sequencer.sv 2>@1} message]} {
  puts stderr "iverilog failed on $testbench: $message"
  exit 1
}
if {[catch {exec vvp -n $image 2>@1} log]} {
  puts stderr "vvp failed on $testbench: $log"
  exit 1
}
puts $log

# A run that ends without its figure did not finish.
if {![regexp -line "^$figure = \\d+\$" $log]} {
  puts stderr "$testbench printed no $figure"
  exit 1
}
