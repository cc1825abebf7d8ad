# Readers for the flow's metrics, KLayout's DRC database and the timing log

package require json

proc read_text {path} {
  if {![file exists $path]} {
    error "missing $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc read_metrics {path} {
  return [json::json2dict [read_text $path]]
}

# A metric that the flow did not write stops the run rather than reading as zero.
proc metric {metrics key} {
  if {![dict exists $metrics $key]} {
    error "the flow's metrics have no $key"
  }
  set value [dict get $metrics $key]
  if {![string is double -strict $value]} {
    error "$key is not a number ($value)"
  }
  return $value
}

proc drc_item_count {path} {
  set text [read_text $path]
  if {![regexp {<report-database>.*<items>(.*)</items>\s*</report-database>} $text -> items]} {
    error "the DRC report $path has no list of items"
  }
  return [regexp -all {<item>} $items]
}

# Only a finite decimal counts, so an INF slack from paths that were never timed fails.
proc figure {log name} {
  set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
  if {![regexp -line "^$name = ($number)\$" $log -> value]} {
    error "no $name in the timing log"
  }
  return $value
}
