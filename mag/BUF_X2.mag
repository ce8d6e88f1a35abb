magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797799905
<< nwell >>
rect -48 336 528 750
<< nmos >>
rect 89 96 115 224
rect 231 96 257 224
rect 354 96 380 224
<< pmos >>
rect 89 398 115 576
rect 231 398 257 576
rect 354 398 380 576
<< ndiff >>
rect 21 210 89 224
rect 21 110 35 210
rect 67 110 89 210
rect 21 96 89 110
rect 115 174 231 224
rect 115 110 157 174
rect 189 110 231 174
rect 115 96 231 110
rect 257 210 354 224
rect 257 110 300 210
rect 332 110 354 210
rect 257 96 354 110
rect 380 210 448 224
rect 380 110 402 210
rect 434 110 448 210
rect 380 96 448 110
<< pdiff >>
rect 21 562 89 576
rect 21 412 35 562
rect 67 412 89 562
rect 21 398 89 412
rect 115 562 231 576
rect 115 412 157 562
rect 189 412 231 562
rect 115 398 231 412
rect 257 562 354 576
rect 257 412 300 562
rect 332 412 354 562
rect 257 398 354 412
rect 380 562 448 576
rect 380 412 402 562
rect 434 412 448 562
rect 380 398 448 412
<< ndiffc >>
rect 35 110 67 210
rect 157 110 189 174
rect 300 110 332 210
rect 402 110 434 210
<< pdiffc >>
rect 35 412 67 562
rect 157 412 189 562
rect 300 412 332 562
rect 402 412 434 562
<< poly >>
rect 89 576 115 612
rect 231 576 257 612
rect 354 576 380 612
rect 89 298 115 398
rect 231 366 257 398
rect 354 366 380 398
rect 214 352 380 366
rect 214 320 228 352
rect 260 320 380 352
rect 214 306 380 320
rect 89 284 163 298
rect 89 252 117 284
rect 149 252 163 284
rect 89 238 163 252
rect 89 224 115 238
rect 231 224 257 306
rect 354 224 380 306
rect 89 60 115 96
rect 231 60 257 96
rect 354 60 380 96
<< polycont >>
rect 228 320 260 352
rect 117 252 149 284
<< metal1 >>
rect 0 648 480 696
rect 35 562 67 572
rect 35 352 67 412
rect 157 562 189 648
rect 157 402 189 412
rect 300 562 332 572
rect 300 365 332 412
rect 392 562 444 648
rect 392 412 402 562
rect 434 412 444 562
rect 392 402 444 412
rect 228 352 260 362
rect 35 320 228 352
rect 35 210 67 320
rect 228 310 260 320
rect 300 307 357 365
rect 107 252 117 284
rect 149 252 177 284
rect 107 231 177 252
rect 300 210 332 307
rect 35 100 67 110
rect 157 174 189 184
rect 157 24 189 110
rect 300 100 332 110
rect 392 210 444 220
rect 392 110 402 210
rect 434 110 444 210
rect 392 24 444 110
rect 0 -24 480 24
<< labels >>
rlabel metal1 115 231 173 273 0 A
port 1 nsew signal input
rlabel metal1 315 307 357 365 0 Y
port 2 nsew signal output
rlabel metal1 0 648 480 696 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -24 480 24 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 672
string written_by scripts/buf2.tcl
<< end >>
