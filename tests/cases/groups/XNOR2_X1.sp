XNOR2_X1 A to Y with B low and with B high, 215.6 ps input slew, 17.32 fF load, tt
.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {NETLISTS}/XNOR2_X1.spice
.temp 25
vdd vdd 0 1.2
va a 0 pwl(0 0 0.1n 0 0.4593n 1.2 3n 1.2 3.3593n 0)
vb b 0 0
cy y 0 17.32f
xdut a b y vdd 0 XNOR2_X1
.control
foreach level 0 1.2
  alter vb dc = $level
  tran 1p 6n
  meas tran rise_edge trig v(a) val=0.6 rise=1 targ v(y) val=0.6 cross=1
  meas tran fall_edge trig v(a) val=0.6 fall=1 targ v(y) val=0.6 cross=2
  echo "@d B=$level a_rise $&rise_edge"
  echo "@d B=$level a_fall $&fall_edge"
  destroy all
end
quit
.endc
.end
