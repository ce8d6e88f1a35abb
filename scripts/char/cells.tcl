# functions in Liberty syntax with ! & | ^ and parentheses
# drive is the expected output resistance at tt in kohm, which sets the transient length, inner the
# time in ns that the cell's own stages take beyond it at tt (0.2 where not given), a number or one
# for each input pin, both scaled by the corner's slow factor, and options ngspice options of the
# cell's own transients
# kit names the kit's nearest cell for the datasheet, or for each output the kit cell that stands in
# for it
# fast_groups keeps the fastest side state in a group of its own wherever a pin drives an output in
# one sense from several, as an output that is not unate always does
# latches name each latch's storage nodes with their polarity to its content, for the leakage
# operating point
set cell_table {
  INV_X1 {
    function "Y = !A" footprint inv drive 5 kit sg13g2_inv_1
    inputs {A} outputs {Y {!A}}
  }
  XOR2_X1 {
    function "Y = A ^ B" footprint xor2 drive 6 kit sg13g2_xor2_1
    inputs {A B} outputs {Y {A ^ B}}
  }
  FA_X1 {
    function "S = A ^ B ^ CI, CO = maj(A, B, CI)" footprint fa drive 6
    inputs {A B CI} outputs {S {A ^ B ^ CI} CO {(A & B) | (CI & (A | B))}}
  }
  XNOR2_X1 {
    function "Y = !(A ^ B)" footprint xnor2 drive 6 kit sg13g2_xnor2_1
    inputs {A B} outputs {Y {!(A ^ B)}}
  }
  HA_X1 {
    function "S = A ^ B, CO = A & B" footprint ha drive 6 kit {S sg13g2_xor2_1 CO sg13g2_and2_1}
    inputs {A B} outputs {S {A ^ B} CO {A & B}}
  }
  MAJ3_X1 {
    function "Y = !maj(A, B, C)" footprint maj3 drive 6 kit sg13g2_a21oi_1 fast_groups 1
    inputs {A B C} outputs {Y {!((A & B) | (C & (A | B)))}}
  }
  DFF_X1 {
    function "Q and QN take D at the rising edge of CLK" footprint dff drive 5 kit sg13g2_dfrbpq_1
    inputs {D CLK} outputs {Q IQ QN IQN}
    ff {clock CLK data D state IQ inverse IQN latches {master {m 1 mb 0} slave {s 0 sb 1}}}
  }
  CMP42_X1 {
    function "X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), COUT = maj(X1, X2, X3)" footprint cmp42 drive 6 inner {X1 0.5 X2 0.5 X3 0.5 X4 0.3 CIN 0.3} fast_groups 1
    inputs {X1 X2 X3 X4 CIN}
    outputs {
      SUM {X1 ^ X2 ^ X3 ^ X4 ^ CIN}
      CARRY {((X1 ^ X2 ^ X3) & X4) | (CIN & ((X1 ^ X2 ^ X3) | X4))}
      COUT {(X1 & X2) | (X3 & (X1 | X2))}
    }
    options noopiter
  }
  DLY_X1 {
    function "Y = A after about 0.44 ns in its chain" footprint dly drive 10 inner 0.4 kit sg13g2_dlygate4sd3_1
    inputs {A} outputs {Y {A}}
    chain {pins {DLY_X1 A XOR2_X1 A} wire 0.00026 about "In the delay line of PVTMON8 each DLY_X1 drives the next one, one XOR2_X1 input and 3.36 um of Metal2 (0.26 fF by the area and perimeter capacitance of the kit's Magic extraction rules)."}
  }
  BUF_X2 {
    function "Y = A" footprint buf drive 3 kit sg13g2_buf_2
    inputs {A} outputs {Y {A}}
  }
  TIE {
    function "HI = 1, LO = 0" footprint tie drive 5
    inputs {} outputs {HI 1 LO 0}
  }
  TAP {
    function "Well and substrate ties" footprint tap physical 1
    inputs {} outputs {}
  }
  FILL {
    function "Rails and NWell for the gaps between cells" footprint fill physical 1
    inputs {} outputs {}
  }
}

# kit cells run through the same characteriser for the comparison with the kit, each only at the
# points that the datasheets, the comparison page, tests/test_kit.sh and tests/test_toggle.sh read:
# the FO4 point and the toggle bench's slews and load lie inside its slews and loads, 0.2156 ns with
# 1 fF gives the pin capacitance, and the flip-flop's constraints are taken at 0.51636 ns on both pins
set kit_table {
  sg13g2_inv_1 {
    function "Y = !A" footprint inv drive 4
    inputs {A} outputs {Y {!A}}
    grid {slews {0 1 2} loads {0 1 2 4}}
  }
  sg13g2_xor2_1 {
    function "X = A ^ B" footprint xor2 drive 5
    inputs {A B} outputs {X {A ^ B}}
    grid {slews {0 1 2} loads {0 1 2 3}}
  }
  sg13g2_xnor2_1 {
    function "Y = !(A ^ B)" footprint xnor2 drive 5
    inputs {A B} outputs {Y {!(A ^ B)}}
    grid {slews {0 1 2} loads {0 1 2 3}}
  }
  sg13g2_and2_1 {
    function "X = A & B" footprint and2 drive 5
    inputs {A B} outputs {X {A & B}}
    grid {slews {0 1 2} loads {0 1 2 3}}
  }
  sg13g2_a21oi_1 {
    function "Y = !((A1 & A2) | B1)" footprint a21oi drive 6
    inputs {A1 A2 B1} outputs {Y {!((A1 & A2) | B1)}}
    grid {slews {0 1 2} loads {0 1 2 3}}
  }
  sg13g2_dfrbpq_1 {
    function "Q takes D at the rising edge of CLK, RESET_B held high" footprint dfrbpq drive 5
    inputs {D CLK} outputs {Q IQ}
    ff {clock CLK data D state IQ inverse IQN tied {RESET_B 1} latches {master {net4 1 net6 0} slave {net5 1 net2 0}}}
    grid {slews {0 2} loads {1 2 4} constraints {1} widths {}}
  }
  sg13g2_buf_2 {
    function "X = A" footprint buf drive 3
    inputs {A} outputs {X {A}}
    grid {slews {0 1 2} loads {0 1 2 3}}
  }
  sg13g2_dlygate4sd3_1 {
    function "X = A" footprint dly drive 30 inner 0.5
    inputs {A} outputs {X {A}}
    grid {slews {0 1 2} loads {0 1 2 3}}
  }
  sg13g2_a22oi_1 {
    function "Y = !((A1 & A2) | (B1 & B2))" footprint a22oi drive 6
    inputs {A1 A2 B1 B2} outputs {Y {!((A1 & A2) | (B1 & B2))}}
  }
}
