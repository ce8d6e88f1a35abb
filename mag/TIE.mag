magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797798630
<< nwell >>
rect -48 336 240 750
<< nmos >>
rect 58 164 118 190
<< pmos >>
rect 54 466 114 492
<< ndiff >>
rect 58 244 118 258
rect 58 212 72 244
rect 104 212 118 244
rect 58 190 118 212
rect 58 142 118 164
rect 58 110 72 142
rect 104 110 118 142
rect 58 96 118 110
<< pdiff >>
rect 54 546 114 560
rect 54 514 68 546
rect 100 514 114 546
rect 54 492 114 514
rect 54 444 114 466
rect 54 412 68 444
rect 100 412 114 444
rect 54 398 114 412
<< ndiffc >>
rect 72 212 104 244
rect 72 110 104 142
<< pdiffc >>
rect 68 514 100 546
rect 68 412 100 444
<< poly >>
rect 18 466 54 492
rect 114 466 174 492
rect 148 366 174 466
rect 114 352 174 366
rect 18 318 78 332
rect 18 286 32 318
rect 64 286 78 318
rect 114 320 128 352
rect 160 320 174 352
rect 114 306 174 320
rect 18 272 78 286
rect 18 190 44 272
rect 18 164 58 190
rect 118 164 154 190
<< polycont >>
rect 32 286 64 318
rect 128 320 160 352
<< metal1 >>
rect 0 648 192 696
rect 58 546 110 648
rect 58 514 68 546
rect 100 514 110 546
rect 22 444 100 454
rect 22 412 68 444
rect 22 402 100 412
rect 22 318 74 402
rect 22 286 32 318
rect 64 286 74 318
rect 118 352 170 365
rect 118 320 128 352
rect 160 320 170 352
rect 118 244 170 320
rect 62 212 72 244
rect 104 212 170 244
rect 62 110 72 142
rect 104 110 114 142
rect 62 24 114 110
rect 0 -24 192 24
<< labels >>
rlabel metal1 27 307 69 365 0 HI
port 1 nsew signal output
rlabel metal1 123 307 165 365 0 LO
port 2 nsew signal output
rlabel metal1 0 648 192 696 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -24 192 24 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 672
string written_by scripts/tie.tcl
<< end >>
