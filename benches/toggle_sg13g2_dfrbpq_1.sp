toggle rate of sg13g2_dfrbpq_1 as a toggle flip-flop, D fed from an INV_X1 on Q since the cell has no QN, RESET_B held high, CLK toggled, four INV_X1 inputs as load on Q
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pulse(0 {vdd} 0 40p 40p 1n 2n)
xdrive in clk vdd vss INV_X1
xdut q clk d vdd vdd vss sg13g2_dfrbpq_1
xfeed q d vdd vss INV_X1
xload1 q n1 vdd vss INV_X1
xload2 q n2 vdd vss INV_X1
xload3 q n3 vdd vss INV_X1
xload4 q n4 vdd vss INV_X1
* the operating point can leave the latches at their metastable point, so the storage nodes start at Q low
.ic v(xdut.net6)={vdd} v(xdut.net4)=0 v(xdut.net5)=0 v(xdut.net2)={vdd}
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
  let first = 6.5 * period
  let second = 7.5 * period
  let third = 8.5 * period
  let fourth = 9.5 * period
  set first = "$&first"
  set second = "$&second"
  set third = "$&third"
  set fourth = "$&fourth"
  alter @vin[pulse] = [ 0 $supply 0 40p 40p $&width $&period ]
  tran $&step $stop
  meas tran top max v(q) from=$start to=$stop
  meas tran bottom min v(q) from=$start to=$stop

  * q just before each rising clock edge
  meas tran held1 find v(q) at=$first
  meas tran held2 find v(q) at=$second
  meas tran held3 find v(q) at=$third
  meas tran held4 find v(q) at=$fourth

  * a bare < would redirect input, so the comparison is written lt
  let half = $supply / 2
  let alternates = (held1 - half) * (held2 - half) lt 0 & (held2 - half) * (held3 - half) lt 0 & (held3 - half) * (held4 - half) lt 0
  if top >= 0.9 * $supply & bottom <= 0.1 * $supply & alternates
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
