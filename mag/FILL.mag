magic
tech ihp-sg13g2
timestamp 1797736119
<< nwell >>
rect -24 168 72 375
<< metal1 >>
rect 0 324 48 348
rect 0 -12 48 12
<< labels >>
rlabel metal1 0 324 48 348 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -12 48 12 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 336
string written_by scripts/fill.tcl
<< end >>
