magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797707725
<< nwell >>
rect -48 336 336 750
<< nmos >>
rect 142 96 168 224
<< pmos >>
rect 142 398 168 576
<< ndiff >>
rect 74 210 142 224
rect 74 110 88 210
rect 120 110 142 210
rect 74 96 142 110
rect 168 210 236 224
rect 168 110 190 210
rect 222 110 236 210
rect 168 96 236 110
<< pdiff >>
rect 74 562 142 576
rect 74 412 88 562
rect 120 412 142 562
rect 74 398 142 412
rect 168 562 236 576
rect 168 412 190 562
rect 222 412 236 562
rect 168 398 236 412
<< ndiffc >>
rect 88 110 120 210
rect 190 110 222 210
<< pdiffc >>
rect 88 412 120 562
rect 190 412 222 562
<< poly >>
rect 142 576 168 612
rect 142 366 168 398
rect 42 352 168 366
rect 42 320 56 352
rect 88 320 168 352
rect 42 306 168 320
rect 142 224 168 306
rect 142 60 168 96
<< polycont >>
rect 56 320 88 352
<< metal1 >>
rect 0 648 288 696
rect 88 562 120 648
rect 88 402 120 412
rect 190 562 262 572
rect 222 412 262 562
rect 19 352 98 362
rect 19 320 56 352
rect 88 320 98 352
rect 19 310 98 320
rect 88 210 120 220
rect 88 24 120 110
rect 190 210 262 412
rect 222 110 262 210
rect 190 100 262 110
rect 0 -24 288 24
<< labels >>
rlabel metal1 19 310 98 362 0 A
port 1 nsew signal input
rlabel metal1 190 100 262 572 0 Y
port 2 nsew signal output
rlabel metal1 0 648 288 696 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -24 288 24 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 672
<< end >>
