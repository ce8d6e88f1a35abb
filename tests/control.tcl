# one ngspice run of a control block around the circuit in WORK/circuit.sp; returns what ngspice printed
proc run_control {work title lines} {
  global env
  write_file [file join $work run.sp] "* $title
.control
pre_set num_threads=1
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
source [file join $work circuit.sp]
[join $lines \n]
quit
.endc
.end
"
  catch { exec ngspice -b [file join $work run.sp] 2>@1 } output
  return $output
}
