toggle rate of XNOR2_X1, A toggled with B low, four INV_X1 inputs as load
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pulse(0 {vdd} 0 40p 40p 1n 2n)
xdrive in a vdd vss INV_X1
xdut a vss y vdd vss XNOR2_X1
xload1 y n1 vdd vss INV_X1
xload2 y n2 vdd vss INV_X1
xload3 y n3 vdd vss INV_X1
xload4 y n4 vdd vss INV_X1
.control
op
let supply = v(vdd)
set supply = "$&supply"
set low = 0.05
set high = 20
set passes = 0
set misses = 0
repeat 12
  let rate = sqrt($low * $high)
  let period = 1e-9 / rate
  let width = period / 2 - 40e-12
  let step = period / 200
  let stop = 10 * period
  set rate = "$&rate"
  let start = 6 * period
  set start = "$&start"
  set stop = "$&stop"
  alter @vin[pulse] = [ 0 $supply 0 40p 40p $&width $&period ]
  tran $&step $stop
  meas tran top max v(y) from=$start to=$stop
  meas tran bottom min v(y) from=$start to=$stop
  if top >= 0.9 * $supply & bottom <= 0.1 * $supply
    set low = $rate
    let count = $passes + 1
    set passes = "$&count"
  else
    set high = $rate
    let count = $misses + 1
    set misses = "$&count"
  end
  destroy all
end
* a rate is printed only when the search saw the output both keep up and fall behind
if $passes > 0 & $misses > 0
  echo "rate_ghz = $low"
end
.endc
.end
