# Replaces what stands between two marker lines of a document.

proc splice_between {path begin end body} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  set first [string first $begin $text]
  set last [string first $end $text]
  if {$first < 0 || $last < $first} {
    error "$path has no markers \"$begin\" and \"$end\""
  }
  set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]$body[string range $text $last end]"
  set handle [open $path w]
  puts -nonewline $handle $text
  close $handle
}
