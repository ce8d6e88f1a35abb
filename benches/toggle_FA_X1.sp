toggle rate of FA_X1, A toggled with B high and CI low, four INV_X1 inputs as load on S and on CO
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pulse(0 {vdd} 0 40p 40p 1n 2n)
xdrive in a vdd vss INV_X1
xdut a vdd vss s co vdd vss FA_X1
xload1 s n1 vdd vss INV_X1
xload2 s n2 vdd vss INV_X1
xload3 s n3 vdd vss INV_X1
xload4 s n4 vdd vss INV_X1
xload5 co n5 vdd vss INV_X1
xload6 co n6 vdd vss INV_X1
xload7 co n7 vdd vss INV_X1
xload8 co n8 vdd vss INV_X1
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
  meas tran sum_top max v(s) from=$start to=$stop
  meas tran sum_bottom min v(s) from=$start to=$stop
  meas tran carry_top max v(co) from=$start to=$stop
  meas tran carry_bottom min v(co) from=$start to=$stop
  let high_enough = sum_top >= 0.9 * $supply & carry_top >= 0.9 * $supply
  let low_enough = sum_bottom <= 0.1 * $supply & carry_bottom <= 0.1 * $supply
  if high_enough & low_enough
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
