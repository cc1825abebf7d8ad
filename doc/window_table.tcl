#!/usr/bin/env tclsh
# Writes the per-corner wake window of a sign-off run into a document, between its markers.
# usage: tclsh doc/window_table.tcl WINDOW_100_CSV WINDOW_250_CSV RUN_NAME DOCUMENT...

namespace eval window {}

proc window::read_csv {path columns} {
  if {![file exists $path]} {
    error "window_table: no $path"
  }
  set handle [open $path]
  set lines [split [string trim [read $handle]] \n]
  close $handle

  set lines [lsearch -all -inline -not -regexp $lines {^#}]
  set header [split [lindex $lines 0] ,]
  foreach column [concat run $columns] {
    if {[lsearch -exact $header $column] < 0} {
      error "window_table: $path has no column $column"
    }
  }

  # corner -> column -> values
  set table [dict create]
  foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != [llength $header]} {
      error "window_table: $path: cannot read line '$line'"
    }
    set run [lindex $fields [lsearch -exact $header run]]
    if {![regexp {^(.+)_sample_\d+$} $run -> corner]} {
      error "window_table: $path: run $run is not a mismatch sample"
    }
    foreach column $columns {
      set value [lindex $fields [lsearch -exact $header $column]]
      if {![string is double -strict $value]} {
        error "window_table: $path: $run has no number for $column"
      }
      set values {}
      if {[dict exists $table $corner $column]} {
        set values [dict get $table $corner $column]
      }
      dict set table $corner $column [lappend values $value]
    }
  }
  if {[dict size $table] == 0} {
    error "window_table: $path has no samples"
  }
  return $table
}

proc window::mean {values} {
  expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc window::sigma {values} {
  set count [llength $values]
  if {$count < 2} { return 0.0 }
  set average [mean $values]
  set squares 0.0
  foreach value $values {
    set squares [expr {$squares + ($value - $average) ** 2}]
  }
  expr {sqrt($squares / ($count - 1))}
}

proc window::under {values limit} {
  set count 0
  foreach value $values {
    if {$value < $limit} { incr count }
  }
  return $count
}

# one row a corner, corners in the order of the 100 mV table
proc window::rows {low high} {
  set rows {}
  dict for {corner figures} $low {
    if {![dict exists $high $corner]} {
      error "window_table: no 250 mV samples at $corner"
    }
    set other [dict get $high $corner]
    set h100 [dict get $figures hold_final_mv]
    set h250 [dict get $other hold_rise_mv]
    set margin_100 [dict get $figures margin_100_mv]
    set margin_250 [dict get $other margin_250_mv]
    set spread [sigma [dict get $figures trip_over_rest_mv]]
    lappend rows [dict create corner $corner samples [llength $h100] \
      h100_mean [mean $h100] h100_max [tcl::mathfunc::max {*}$h100] \
      trip_mean [mean [dict get $figures trip_mv]] \
      sigma $spread x_mean [mean [dict get $figures trip_over_rest_mv]] \
      x_low [expr {[mean $h100] + 10 + 2*$spread}] \
      x_high [expr {[mean $h250] - 10 - 2*$spread}] \
      h250_mean [mean $h250] h250_min [tcl::mathfunc::min {*}$h250] \
      margin_100 [tcl::mathfunc::min {*}$margin_100] \
      margin_250 [tcl::mathfunc::min {*}$margin_250] \
      under_100 [under $margin_100 10] under_250 [under $margin_250 10]]
  }
  return $rows
}

proc window::markdown {rows run_name} {
  set lines [list \
    "The window of $run_name, every figure in mV, H100 and the trip T from false_wake and H250 from the wake runs, with the trip of each sample found in the same run as its hold." \
    "" \
    "| Corner | Samples | H100 mean | H100 max | T mean | Sigma of T - rest | Mean T - rest | Interval for it | Worst T - H100 | H250 mean | H250 min | Worst H250 - T | Samples under 10 mV (100 mV / 250 mV) |" \
    "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
  foreach row $rows {
    set cells [list [dict get $row corner] [dict get $row samples]]
    foreach key {h100_mean h100_max trip_mean sigma x_mean} {
      lappend cells [format %.1f [dict get $row $key]]
    }
    lappend cells "[format %.1f [dict get $row x_low]] to [format %.1f [dict get $row x_high]]"
    foreach key {margin_100 h250_mean h250_min margin_250} {
      lappend cells [format %.1f [dict get $row $key]]
    }
    lappend cells "[dict get $row under_100] / [dict get $row under_250]"
    lappend lines "| [join $cells { | }] |"
  }
  set slope [slope $rows]
  if {$slope ne ""} {
    lappend lines "" "The interval is H100 mean + 10 mV + 2 sigma to H250 mean - 10 mV - 2 sigma. The mean trip moves by [format %+.1f $slope] uV/C from ss_cold (0 C) to ff_hot (70 C)."
  }
  join $lines \n
}

# mean trip's slope over temperature between the cold and hot corners, in uV/C
proc window::slope {rows} {
  set temperatures {ss_cold 0 ff_hot 70}
  set trips [dict create]
  foreach row $rows {
    set corner [dict get $row corner]
    if {[dict exists $temperatures $corner]} {
      dict set trips $corner [dict get $row trip_mean]
    }
  }
  if {[dict size $trips] < 2} { return "" }
  expr {([dict get $trips ff_hot] - [dict get $trips ss_cold]) * 1e3 / 70.0}
}

source [file join [file dirname [info script]] markers.tcl]

proc window::splice {path table} {
  if {[catch {
    splice_between $path "<!-- window table: generated by doc/window_table.tcl -->" \
      "<!-- end of window table -->" "\n$table\n"
  } message]} {
    error "window_table: $message"
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] < 4} {
    puts stderr "usage: tclsh doc/window_table.tcl WINDOW_100_CSV WINDOW_250_CSV RUN_NAME DOCUMENT..."
    exit 2
  }
  lassign $argv low_path high_path run_name
  if {[catch {
    set low [window::read_csv $low_path {hold_final_mv trip_mv trip_over_rest_mv margin_100_mv}]
    set high [window::read_csv $high_path {hold_rise_mv margin_250_mv}]
    set table [window::markdown [window::rows $low $high] $run_name]
    foreach path [lrange $argv 3 end] {
      window::splice $path $table
    }
  } message]} {
    puts stderr $message
    exit 1
  }
}
