magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797799762
<< nwell >>
rect -48 336 624 750
<< nmos >>
rect 89 96 185 180
rect 261 96 313 274
rect 389 96 485 180
<< pmos >>
rect 89 398 185 576
rect 261 398 313 576
rect 389 398 485 576
<< ndiff >>
rect 207 180 261 274
rect 21 166 89 180
rect 21 110 35 166
rect 67 110 89 166
rect 21 96 89 110
rect 185 166 261 180
rect 185 110 207 166
rect 239 110 261 166
rect 185 96 261 110
rect 313 180 367 274
rect 313 166 389 180
rect 313 110 335 166
rect 367 110 389 166
rect 313 96 389 110
rect 485 166 553 180
rect 485 110 507 166
rect 539 110 553 166
rect 485 96 553 110
<< pdiff >>
rect 21 562 89 576
rect 21 412 35 562
rect 67 412 89 562
rect 21 398 89 412
rect 185 562 261 576
rect 185 412 207 562
rect 239 412 261 562
rect 185 398 261 412
rect 313 562 389 576
rect 313 412 335 562
rect 367 412 389 562
rect 313 398 389 412
rect 485 562 553 576
rect 485 412 507 562
rect 539 412 553 562
rect 485 398 553 412
<< ndiffc >>
rect 35 110 67 166
rect 207 110 239 166
rect 335 110 367 166
rect 507 110 539 166
<< pdiffc >>
rect 35 412 67 562
rect 207 412 239 562
rect 335 412 367 562
rect 507 412 539 562
<< poly >>
rect 89 576 185 612
rect 261 576 313 612
rect 389 576 485 612
rect 89 372 185 398
rect 261 372 313 398
rect 89 352 313 372
rect 89 320 207 352
rect 239 320 313 352
rect 89 300 313 320
rect 89 180 185 300
rect 261 274 313 300
rect 389 256 485 398
rect 389 224 416 256
rect 448 224 485 256
rect 389 180 485 224
rect 89 60 185 96
rect 261 60 313 96
rect 389 60 485 96
<< polycont >>
rect 207 320 239 352
rect 416 224 448 256
<< metal1 >>
rect 0 648 576 696
rect 25 562 77 572
rect 25 412 35 562
rect 67 412 77 562
rect 25 166 77 412
rect 207 562 239 648
rect 207 402 239 412
rect 335 562 367 648
rect 335 402 367 412
rect 497 562 549 572
rect 497 412 507 562
rect 539 412 549 562
rect 497 352 549 412
rect 197 320 207 352
rect 239 320 549 352
rect 395 256 453 282
rect 395 224 416 256
rect 448 224 453 256
rect 395 214 453 224
rect 25 110 35 166
rect 67 110 77 166
rect 25 100 77 110
rect 207 166 239 176
rect 207 24 239 110
rect 335 166 367 176
rect 335 24 367 110
rect 497 166 549 320
rect 497 110 507 166
rect 539 110 549 166
rect 497 100 549 110
rect 0 -24 576 24
<< labels >>
rlabel metal1 411 223 453 281 0 A
port 1 nsew signal input
rlabel metal1 27 307 69 365 0 Y
port 2 nsew signal output
rlabel metal1 0 648 576 696 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -24 576 24 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 672
string written_by scripts/dly.tcl
<< end >>
