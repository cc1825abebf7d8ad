# Packet decoder for the packet bench: bits, edges, first-bit time and return to sleep

namespace eval decode {
  variable pattern B3F029D2
  variable bits 32
  variable slot 50e-9
  # rx_edge follows its wavelet by one det_q sample and one more cycle, 21 to 52 ns at 50 MHz
  variable lat_min 12e-9
  variable lat_max 62e-9
  variable columns {time wake tx_data rx_edge rx_data off}
}

# ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then numbers
proc decode::read_waves {path} {
  variable columns
  if {![file readable $path]} {
    error "decode: no waveform file $path"
  }
  set channel [open $path r]
  set lines [split [string trim [read $channel]] "\n"]
  close $channel

  set names [lindex $lines 0]
  if {[llength $lines] < 3} {
    error "decode: $path holds no samples"
  }
  foreach name $columns {
    if {[lsearch -exact $names $name] < 0} {
      error "decode: $path has no column $name"
    }
  }

  set width [llength $names]
  foreach name $names {
    dict set waves $name {}
  }
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    if {[llength $line] != $width} {
      error "decode: line $number of $path has [llength $line] fields, not $width"
    }
    foreach name $names value $line {
      if {![string is double -strict $value]} {
        error "decode: line $number of $path: '$value' is not a number"
      }
      dict lappend waves $name $value
    }
  }
  return $waves
}

# Times where a signal crosses a level, by linear interpolation
proc decode::crossings {times values level direction} {
  set result {}
  set last_time [lindex $times 0]
  set last_value [lindex $values 0]
  foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    set rising [expr {$last_value < $level && $value >= $level}]
    set falling [expr {$last_value >= $level && $value < $level}]
    if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
      set share [expr {($level - $last_value) / ($value - $last_value)}]
      lappend result [expr {$last_time + $share * ($time - $last_time)}]
    }
    set last_time $time
    set last_value $value
  }
  return $result
}

proc decode::value_at {times values at} {
  set index 0
  set count [llength $times]
  while {$index < $count - 1 && [lindex $times [expr {$index + 1}]] < $at} {
    incr index
  }
  if {$index >= $count - 1} {
    return [lindex $values end]
  }
  set t0 [lindex $times $index]
  set t1 [lindex $times [expr {$index + 1}]]
  set v0 [lindex $values $index]
  set v1 [lindex $values [expr {$index + 1}]]
  if {$t1 == $t0} {
    return $v1
  }
  set share [expr {max(0.0, min(1.0, ($at - $t0) / ($t1 - $t0)))}]
  return [expr {$v0 + $share * ($v1 - $v0)}]
}

proc decode::pattern_bits {} {
  variable pattern
  variable bits
  set word [expr {"0x$pattern"}]
  set result {}
  for {set index [expr {$bits - 1}]} {$index >= 0} {incr index -1} {
    lappend result [expr {($word >> $index) & 1}]
  }
  return $result
}

# Judge one frame; level is the logic threshold (half the supply)
proc decode::frame {waves level} {
  variable slot
  variable lat_min
  variable lat_max

  set times [dict get $waves time]
  set run_end [lindex $times end]
  set sent [pattern_bits]

  set wake_edges [crossings $times [dict get $waves wake] $level rise]
  if {[llength $wake_edges] == 0} {
    return [dict create frame_errors 1 bit_errors [llength $sent] \
      first_bit_ns [expr {$run_end * 1e9}] wake_us none received none \
      missed 0 spurious 0 asleep 0]
  }
  set wake_time [lindex $wake_edges 0]

  # wavelet times are the transitions of the transmitter's data line
  set wavelets {}
  foreach edge [crossings $times [dict get $waves tx_data] $level both] {
    if {$edge > $wake_time} {
      lappend wavelets $edge
    }
  }
  set expected {}
  set previous 0
  set index 0
  foreach bit [concat $sent 0] {
    if {$bit != $previous} {
      lappend expected $index
    }
    set previous $bit
    incr index
  }
  if {[llength $wavelets] != [llength $expected]} {
    error "decode: the transmitter sent [llength $wavelets] wavelets after wake, the pattern needs [llength $expected]"
  }
  set frame_start [expr {[lindex $wavelets 0] - [lindex $expected 0] * $slot}]

  # every receiver edge must belong to exactly one wavelet
  set receiver_edges {}
  foreach edge [crossings $times [dict get $waves rx_edge] $level rise] {
    if {$edge > $wake_time} {
      lappend receiver_edges $edge
    }
  }
  set matched [dict create]
  set spurious 0
  set first_bit {}
  foreach edge $receiver_edges {
    set owner {}
    foreach wavelet $wavelets {
      set delay [expr {$edge - $wavelet}]
      if {$delay >= $lat_min && $delay < $lat_max} {
        set owner $wavelet
      }
    }
    if {$owner eq {} || [dict exists $matched $owner]} {
      incr spurious
      continue
    }
    dict set matched $owner 1
    if {$first_bit eq {}} {
      set first_bit $owner
    }
  }
  set missed [expr {[llength $wavelets] - [dict size $matched]}]

  # rx_data is read once each slot's edge has settled and before the next one can land
  set received {}
  set bit_errors 0
  set index 0
  foreach bit $sent {
    set at [expr {$frame_start + $index * $slot + $lat_max}]
    set level_now [value_at $times [dict get $waves rx_data] $at]
    set got [expr {$level_now >= $level ? 1 : 0}]
    lappend received $got
    if {$got != $bit} {
      incr bit_errors
    }
    incr index
  }

  set asleep [expr {[lindex [dict get $waves off] end] >= $level
    && [lindex [dict get $waves wake] end] < $level}]

  if {$first_bit eq {}} {
    set first_bit_ns [expr {($run_end - $wake_time) * 1e9}]
  } else {
    set first_bit_ns [expr {($first_bit - $wake_time) * 1e9}]
  }
  set frame_errors [expr {($bit_errors > 0 || $spurious > 0 || $missed > 0 || !$asleep) ? 1 : 0}]

  return [dict create frame_errors $frame_errors bit_errors $bit_errors \
    first_bit_ns $first_bit_ns wake_us [expr {$wake_time * 1e6}] \
    received [format 0x%08X [bits_to_word $received]] \
    missed $missed spurious $spurious asleep $asleep]
}

proc decode::bits_to_word {bits} {
  set word 0
  foreach bit $bits {
    set word [expr {($word << 1) | $bit}]
  }
  return $word
}

proc decode::report {result} {
  variable pattern
  puts "sent: 0x$pattern"
  puts "received: [dict get $result received]"
  if {[dict get $result wake_us] eq {none}} {
    puts "wake: none"
  } else {
    puts "wake_us = [dict get $result wake_us]"
  }
  foreach name {missed spurious asleep frame_errors bit_errors first_bit_ns} {
    puts "$name = [dict get $result $name]"
  }
}

# run as the packet bench's post step
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
  if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
    puts stderr "decode: SIGNOFF_DIR and SIGNOFF_VDD must be set"
    exit 1
  }
  if {[catch {
    set waves [decode::read_waves [file join $env(SIGNOFF_DIR) packet.dat]]
    decode::report [decode::frame $waves [expr {$env(SIGNOFF_VDD) / 2.0}]]
  } message]} {
    puts stderr $message
    exit 1
  }
}
