set sdc [open $::env(KB_SDC)]
set found 0
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_clock_gating_check *" $line]} {
    eval $line
    incr found
  }
}
close $sdc
if {$found != 1} {
  error "expected one set_clock_gating_check in $::env(KB_SDC), found $found"
}
