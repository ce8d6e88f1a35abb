rise and fall delay of DLY_X1 as a tap of the PVTMON8 delay line, measured on the middle of five
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pulse(0 {vdd} 0.5n 100p 100p 3n 8n)

* the wire is 3.36 um of Metal2 at its 0.20 um minimum width, to substrate by the kit's
* libs.tech/magic/ihp-sg13g2-extract.tech: defaultareacap 18.180 aF/um2, defaultperimeter 34.798 aF/um
.param cwire = {3.36 * 0.20 * 18.180e-18 + 2 * (3.36 + 0.20) * 34.798e-18}

xtap1 in t1 vdd vss DLY_X1
xtap2 t1 t2 vdd vss DLY_X1
xtap3 t2 t3 vdd vss DLY_X1
xtap4 t3 t4 vdd vss DLY_X1
xtap5 t4 t5 vdd vss DLY_X1

* every tap feeds pin A of its XOR2_X1, with TEST low on B
xtest1 t1 vss s1 vdd vss XOR2_X1
xtest2 t2 vss s2 vdd vss XOR2_X1
xtest3 t3 vss s3 vdd vss XOR2_X1
xtest4 t4 vss s4 vdd vss XOR2_X1
xtest5 t5 vss s5 vdd vss XOR2_X1
cwire1 t1 vss {cwire}
cwire2 t2 vss {cwire}
cwire3 t3 vss {cwire}
cwire4 t4 vss {cwire}
cwire5 t5 vss {cwire}

.control
tran 1p 8n
let half = v(vdd)[0] / 2
set half = "$&half"
let rise = -1
let fall = -1
meas tran rise trig v(t2) val=$half rise=1 targ v(t3) val=$half rise=1
meas tran fall trig v(t2) val=$half fall=1 targ v(t3) val=$half fall=1
if rise > 0 & fall > 0
  let rise_ns = rise * 1e9
  let fall_ns = fall * 1e9
  let ratio = rise / fall
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "ratio = $&ratio"
end
.endc
.end
