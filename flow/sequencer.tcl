#!/usr/bin/env tclsh
# Receive sequencer through OpenROAD-flow-scripts on sky130hd, then slack per corner and power

source [file join [file dirname [file normalize [info script]]] reports.tcl]

proc fail {message} {
  puts stderr "sequencer flow: $message"
  exit 1
}

# setup
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || ![file isdirectory $env($name)]} {
    fail "$name does not name a folder"
  }
}
foreach tool {make yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on the PATH"
  }
}

set root [pwd]
if {![file exists rtl/rx_sequencer.sv]} {
  fail "run from the project's root"
}
set work [file join $root build flow]
set results [file join $work results sky130hd rx_sequencer base]
set logs [file join $work logs sky130hd rx_sequencer base]
set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $env(PDK_ROOT) sky130A libs.tech openlane]

# flow
# The work folder is emptied first because the flow's make rules do not follow our
# SDC or design config, so a stale result could stand for a changed constraint.
file delete -force $work
file mkdir $work
set start [clock milliseconds]
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] BEAWICK_ROOT=$root WORK_HOME=$work \
  NUM_CORES=1 OPENROAD_EXE=[auto_execok openroad] YOSYS_EXE=[auto_execok yosys]]
if {[catch {exec {*}$make finish > [file join $work flow.log] 2>@1}]} {
  fail "the flow stopped (see build/flow/flow.log)"
}
set flow_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
foreach result {6_final.odb 6_final.gds 1_2_yosys.v} {
  if {![file exists [file join $results $result]]} {
    fail "the flow wrote no $result"
  }
}

# DRC of the GDS
# The platform's KLayout deck asks for four threads, so it runs from a copy in the
# work folder that asks for one.
set deck [read_text [file join $env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]]
if {[regsub -line {^threads\(\d+\)$} $deck {threads(1)} deck] != 1} {
  fail "the platform's DRC deck has no threads line to set"
}
set deck_path [file join $work sky130hd.lydrc]
set channel [open $deck_path w]
puts -nonewline $channel $deck
close $channel
if {[catch {exec {*}$make KLAYOUT_DRC_FILE=$deck_path drc > [file join $work drc.log] 2>@1}]} {
  fail "KLayout's DRC stopped (see build/flow/drc.log)"
}
set gds_drc_errors [drc_item_count [file join $work reports sky130hd rx_sequencer base 6_drc.lyrdb]]

# routing and cells
set route [read_metrics [file join $logs 5_2_route.json]]
set drc_errors [metric $route detailedroute__route__drc_errors]
set antenna_nets [metric $route detailedroute__antenna__violating__nets]
set antenna_pins [metric $route detailedroute__antenna__violating__pins]
set route_violations [expr {int($drc_errors + $antenna_nets + $antenna_pins) + $gds_drc_errors}]

set report [read_metrics [file join $logs 6_report.json]]
set instances [metric $report finish__design__instance__count__stdcell]
set taps [metric $report finish__design__instance__count__class:tap_cell]
set cells [expr {int($instances - $taps)}]
set area [metric $report finish__design__instance__area__stdcell]
set utilization [metric $report finish__design__instance__utilization]

# timing and power
# Each corner gets an OpenROAD session of its own with one Liberty loaded, and the
# kit's extraction rules for its RC (max with slow, min with fast).
set corners {
  slow    sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
  fast    sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
  typical sky130_fd_sc_hd__tt_025C_1v80.lib rules.openrcx.sky130A.nom.calibre
}
file mkdir [file join $work timing]
foreach {corner liberty extraction} $corners {
  set env(TIMING_ODB) [file join $results 6_final.odb]
  set env(TIMING_LIB) [file join $library $liberty]
  set env(TIMING_RULES) [file join $rules $extraction]
  set env(TIMING_SDC) [file join $root flow sequencer.sdc]
  set env(TIMING_SPEF) [file join $work timing $corner.spef]
  foreach path [list $env(TIMING_LIB) $env(TIMING_RULES)] {
    if {![file exists $path]} {
      fail "missing $path"
    }
  }
  set log_path [file join $work timing $corner.log]
  if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow timing.tcl] > $log_path 2>@1}]} {
    fail "the $corner timing run stopped (see build/flow/timing/$corner.log)"
  }
  set log [read_text $log_path]
  set setup($corner) [figure $log setup_slack_ns]
  set hold($corner) [figure $log hold_slack_ns]
  set power($corner) [figure $log power_w]
}

# figures
puts "route_violations = $route_violations"
puts "router_drc_errors = [expr {int($drc_errors)}]"
puts "antenna_violations = [expr {int($antenna_nets + $antenna_pins)}]"
puts "gds_drc_errors = $gds_drc_errors"
puts "setup_slack_slow_ns = $setup(slow)"
puts "hold_slack_slow_ns = $hold(slow)"
puts "setup_slack_fast_ns = $setup(fast)"
puts "hold_slack_fast_ns = $hold(fast)"
puts "sequencer_power_uw = [format %.1f [expr {$power(typical) * 1e6}]]"
puts "sequencer_current_ua = [format %.1f [expr {$power(typical) * 1e6 / 1.8}]]"
puts "sequencer_cells = $cells"
puts "sequencer_area_um2 = [format %.1f $area]"
puts "utilization_pct = [format %.1f [expr {$utilization * 100}]]"
puts "flow_seconds = [format %.0f $flow_seconds]"
puts "note: sequencer_power_uw and sequencer_current_ua are the flow's estimate from OpenSTA\
  at tt_025C_1v80 and 1.8 V with the clock running at 50 MHz and det pulsing every other slot,\
  not a simulation of the routed cells"
puts "note: route_violations adds the detailed router's DRC errors, its antenna violations\
  and KLayout's DRC errors on the GDS"
puts "note: sequencer_cells counts the routed logic cells without taps and fill"
