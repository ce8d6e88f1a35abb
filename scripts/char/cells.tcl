# functions in Liberty syntax with ! & | ^ and parentheses
# drive is the expected output resistance at tt in kohm, which sets the transient length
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
  DFF_X1 {
    function "Q and QN take D at the rising edge of CLK" footprint dff drive 5 kit sg13g2_dfrbpq_1
    inputs {D CLK} outputs {Q IQ QN IQN}
    ff {clock CLK data D state IQ inverse IQN}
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

# kit cells run through the same characteriser for the comparison with the kit
set kit_table {
  sg13g2_inv_1 {
    function "Y = !A" footprint inv drive 4
    inputs {A} outputs {Y {!A}}
  }
  sg13g2_xor2_1 {
    function "X = A ^ B" footprint xor2 drive 5
    inputs {A B} outputs {X {A ^ B}}
  }
  sg13g2_xnor2_1 {
    function "Y = !(A ^ B)" footprint xnor2 drive 5
    inputs {A B} outputs {Y {!(A ^ B)}}
  }
  sg13g2_dfrbpq_1 {
    function "Q takes D at the rising edge of CLK, RESET_B held high" footprint dfrbpq drive 5
    inputs {D CLK} outputs {Q IQ}
    ff {clock CLK data D state IQ inverse IQN tied {RESET_B 1}}
  }
  sg13g2_a22oi_1 {
    function "Y = !((A1 & A2) | (B1 & B2))" footprint a22oi drive 6
    inputs {A1 A2 B1 B2} outputs {Y {!((A1 & A2) | (B1 & B2))}}
  }
}
