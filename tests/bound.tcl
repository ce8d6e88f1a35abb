proc within {ratio bound} { expr {abs($ratio - 1) <= $bound} }

# just inside and just past the bound on each side, and a factor of two each way
proc within_cases {bound} {
  set failed 0
  set cases [list 1.0 1 [expr {1 + $bound - 0.001}] 1 [expr {1 - $bound + 0.001}] 1 \
    [expr {1 + $bound + 0.001}] 0 [expr {1 - $bound - 0.001}] 0 2.0 0 0.5 0]
  foreach {ratio expected} $cases {
    set verdict [within $ratio $bound]
    puts "ratio $ratio: [expr {$verdict ? "within" : "outside"}] [expr {$verdict == $expected ? "as expected" : "WRONG"}]"
    if {$verdict != $expected} { incr failed }
  }
  return $failed
}
