# Resolution time constant and window of det_q from the runs of det_q_metastability

namespace eval det_q_fit {
  variable keys {tcq0 bracketed bracket half}
  variable columns {offset delay captured resolved det_rst_peak det_end}
  # det_cleared samples det_q at the falling edge; 1 ns of the half cycle goes to its
  # setup time and the clock tree's skew
  variable clock_period 20e-9
  variable settle 9e-9
  variable farthest 1e-12
  variable least_points 5
}

proc det_q_fit::read_runs {path} {
  variable keys
  variable columns
  if {![file readable $path]} {
    error "det_q_fit: no run table $path"
  }
  set channel [open $path r]
  set lines [split [string trim [read $channel]] "\n"]
  close $channel

  set table {}
  set number 0
  set rows {}
  foreach line $lines {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {![dict exists $table columns]} {
      if {$fields eq $columns} {
        dict set table columns $columns
        continue
      }
      if {[llength $fields] != 2 || [lindex $fields 0] ni $keys} {
        error "det_q_fit: line $number of $path is neither a known value nor the column header"
      }
      lassign $fields key value
      if {[dict exists $table $key]} {
        error "det_q_fit: $key given twice in $path"
      }
      if {![string is double -strict $value]} {
        error "det_q_fit: line $number of $path: '$value' is not a number"
      }
      dict set table $key $value
      continue
    }
    if {[llength $fields] != [llength $columns]} {
      error "det_q_fit: line $number of $path has [llength $fields] fields, not [llength $columns]"
    }
    foreach value $fields {
      if {![string is double -strict $value]} {
        error "det_q_fit: line $number of $path: '$value' is not a number"
      }
    }
    lappend rows $fields
  }

  foreach key $keys {
    if {![dict exists $table $key]} {
      error "det_q_fit: $path gives no $key"
    }
  }
  if {![dict exists $table columns] || [llength $rows] == 0} {
    error "det_q_fit: $path holds no runs"
  }
  dict set table rows $rows
  return $table
}

# Least squares of clock-to-Q against the log of the distance from the balance point, on the
# captured side. A run closer than 16 bracket widths is left out because its distance is
# known to no better than 3 %, and so is a run that had not settled.
proc det_q_fit::fit {table} {
  variable clock_period
  variable settle
  variable farthest
  variable least_points

  if {[dict get $table bracketed] != 1} {
    error "det_q_fit: the first two runs do not bracket the balance point"
  }
  set tcq0 [dict get $table tcq0]
  set nearest [expr {16.0 * abs([dict get $table bracket])}]
  set half [dict get $table half]

  set points {}
  set deepest 0.0
  set miss_peak 0.0
  set miss_det_low {}
  set cleared_misses 0
  foreach row [dict get $table rows] {
    lassign $row offset delay captured resolved peak det_end
    set distance [expr {abs($offset)}]
    if {$captured} {
      set deepest [expr {max($deepest, $delay)}]
      if {$resolved && $distance < $farthest && $distance > $nearest} {
        lappend points [list [expr {log($distance)}] $delay $distance]
      }
    } else {
      set miss_peak [expr {max($miss_peak, $peak)}]
      lappend miss_det_low $det_end
      if {$det_end < $half} {
        incr cleared_misses
      }
    }
  }

  set count [llength $points]
  if {$count < $least_points} {
    error "det_q_fit: $count runs to fit, fewer than $least_points"
  }
  set sx 0.0
  set sy 0.0
  set sxx 0.0
  set sxy 0.0
  foreach point $points {
    lassign $point x y
    set sx [expr {$sx + $x}]
    set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]
    set sxy [expr {$sxy + $x * $y}]
  }
  set spread [expr {$count * $sxx - $sx * $sx}]
  if {$spread <= 0} {
    error "det_q_fit: the fitted runs all lie at one distance"
  }
  set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
  set intercept [expr {($sy - $slope * $sx) / $count}]
  set tau [expr {-$slope}]
  if {$tau <= 0} {
    error "det_q_fit: clock-to-Q does not grow towards the balance point (slope $slope)"
  }

  set squares 0.0
  set closest Inf
  foreach point $points {
    lassign $point x y distance
    set squares [expr {$squares + ($y - $intercept - $slope * $x) ** 2}]
    set closest [expr {min($closest, $distance)}]
  }

  # the window counts both sides of the balance point, from the captured side's line
  set window [expr {2.0 * exp(($intercept - $tcq0) / $tau)}]
  set rate_log10 [expr {log10($window / $clock_period) - ($settle - $tcq0) / ($tau * log(10))}]

  dict create \
    tcq0_ps [expr {$tcq0 * 1e12}] \
    tau_ps [expr {$tau * 1e12}] \
    t0_ps [expr {$window * 1e12}] \
    fit_points $count \
    fit_residual_ps [expr {sqrt($squares / $count) * 1e12}] \
    deepest_tcq_ps [expr {$deepest * 1e12}] \
    closest_as [expr {$closest * 1e18}] \
    settle_ns [expr {$settle * 1e9}] \
    wavelets_per_failure_log10 [expr {-$rate_log10}] \
    miss_det_rst_peak_mv [expr {$miss_peak * 1e3}] \
    miss_det_low_mv [expr {[llength $miss_det_low] ? [tcl::mathfunc::min {*}$miss_det_low] * 1e3 : "none"}] \
    cleared_misses $cleared_misses
}

proc det_q_fit::report {figures} {
  dict for {name value} $figures {
    if {[string is double -strict $value]} {
      puts "$name = [format %.6g $value]"
    } else {
      puts "$name: $value"
    }
  }
}

# run as the bench's post step
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "det_q_fit: SIGNOFF_DIR must be set"
    exit 1
  }
  if {[catch {
    det_q_fit::report [det_q_fit::fit [det_q_fit::read_runs [file join $env(SIGNOFF_DIR) det_q_runs.dat]]]
  } message]} {
    puts stderr $message
    exit 1
  }
}
