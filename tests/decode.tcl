# Decoder tests on frames written here with known answers

source [file join [file dirname [file normalize [info script]]] .. benches decode.tcl]

# A frame as the packet bench writes it: wake at 1 us, first wavelet 190 ns later,
# rx_edge and rx_data following each wavelet by the given latency
proc frame_file {path args} {
  array set option {latency 35e-9 drop {} extra {} asleep 1 invert_data 0 columns {time wake tx_data rx_edge rx_data off}}
  array set option $args
  set vdd 1.8
  set wake_time 1e-6
  set start [expr {$wake_time + 190e-9}]

  set wavelets {}
  set previous 0
  set index 0
  foreach bit [concat [decode::pattern_bits] 0] {
    if {$bit != $previous} {
      lappend wavelets [expr {$start + $index * 50e-9}]
    }
    set previous $bit
    incr index
  }
  set captures {}
  set number 0
  foreach wavelet $wavelets {
    if {$number ni $option(drop)} {
      lappend captures [expr {$wavelet + $option(latency)}]
    }
    incr number
  }
  foreach time $option(extra) {
    lappend captures $time
  }
  set captures [lsort -real $captures]

  # events as time and new levels; 0.1 ns edges
  set events [list [list $wake_time wake 1]]
  set level 0
  foreach wavelet $wavelets {
    set level [expr {1 - $level}]
    lappend events [list $wavelet tx_data $level]
  }
  set level $option(invert_data)
  lappend events [list 0.5e-6 rx_data $level]
  foreach capture $captures {
    set level [expr {1 - $level}]
    lappend events [list $capture rx_edge 1] [list [expr {$capture + 20e-9}] rx_edge 0] \
      [list $capture rx_data $level]
  }
  lappend events [list 0.2e-6 off 1] [list 1.1e-6 off 0]
  if {$option(asleep)} {
    lappend events [list 9e-6 off 1] [list 9.5e-6 wake 0]
  }
  set events [lsort -real -index 0 $events]

  set state [dict create wake 0 tx_data 0 rx_edge 0 rx_data $option(invert_data) off 1]
  set channel [open $path w]
  puts $channel [join $option(columns) "  "]
  set write [list apply {{channel state time vdd columns} {
    set row [list $time]
    foreach name [lrange $columns 1 end] {
      lappend row [expr {[dict get $state $name] * $vdd}]
    }
    puts $channel [join $row "  "]
  }}]
  {*}$write $channel $state 0.0 $vdd $option(columns)
  foreach event $events {
    lassign $event time name value
    {*}$write $channel $state $time $vdd $option(columns)
    dict set state $name $value
    {*}$write $channel $state [expr {$time + 0.1e-9}] $vdd $option(columns)
  }
  {*}$write $channel $state 12e-6 $vdd $option(columns)
  close $channel
  return $path
}

proc judge {args} {
  set path [file join [temporaryDirectory] frame.dat]
  frame_file $path {*}$args
  try {
    return [decode::frame [decode::read_waves $path] 0.9]
  } finally {
    file delete $path
  }
}

test decode-clean {a clean frame decodes with the first bit at 190 ns} -body {
  set result [judge]
  list [dict get $result frame_errors] [dict get $result bit_errors] \
    [format %.1f [dict get $result first_bit_ns]] [dict get $result received]
} -result {0 0 190.0 0xB3F029D2}

test decode-late {a capture 50 ns after its wavelet still counts} -body {
  set result [judge latency 50e-9]
  list [dict get $result frame_errors] [dict get $result bit_errors]
} -result {0 0}

test decode-first-missed {a missed first wavelet inverts every bit and moves the first bit to 240 ns} -body {
  set result [judge drop 0]
  list [dict get $result frame_errors] [dict get $result bit_errors] \
    [format %.1f [dict get $result first_bit_ns]] [dict get $result missed]
} -result {1 32 240.0 1}

test decode-miss-and-extra {a missed wavelet at bit 4 and an extra edge inside bit 10 give six errors} -body {
  # wavelet 3 is bit 4 (bits 1011 0011 ...); the extra edge lands 20 ns into slot 10
  set extra [expr {1e-6 + 190e-9 + 10 * 50e-9 + 20e-9}]
  set result [judge drop 3 extra $extra]
  list [dict get $result bit_errors] [dict get $result missed] [dict get $result spurious]
} -result {6 1 1}

test decode-inverted-data {rx_data of the wrong sign gives 32 errors} -body {
  dict get [judge invert_data 1] bit_errors
} -result 32

test decode-no-sleep {a receiver that stays awake is a frame error with no bit error} -body {
  set result [judge asleep 0]
  list [dict get $result frame_errors] [dict get $result bit_errors] [dict get $result asleep]
} -result {1 0 0}

test decode-missing-column {a file without rx_edge fails} -body {
  judge columns {time wake tx_data rx_data off}
} -returnCodes error -result {decode: */frame.dat has no column rx_edge} -match glob

test decode-garbled {a line that is not numbers fails} -body {
  set path [file join [temporaryDirectory] garbled.dat]
  frame_file $path
  set channel [open $path a]
  puts $channel "1.2e-05  0.0  oops  0  0  1.8"
  close $channel
  decode::read_waves $path
} -cleanup {
  file delete $path
} -returnCodes error -result {*is not a number} -match glob

test decode-missing-file {a missing file fails} -body {
  decode::read_waves [file join [temporaryDirectory] no_such.dat]
} -returnCodes error -result {decode: no waveform file *} -match glob
