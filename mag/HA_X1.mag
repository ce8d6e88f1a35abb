magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797782390
<< nwell >>
rect -48 336 1008 750
<< nmos >>
rect 89 96 115 224
rect 317 198 343 274
rect 500 198 526 274
rect 317 96 343 156
rect 500 96 526 156
rect 736 96 762 224
rect 838 96 864 224
<< pmos >>
rect 89 398 115 576
rect 317 516 343 576
rect 500 516 526 576
rect 317 414 343 474
rect 500 414 526 474
rect 736 398 762 576
rect 838 398 864 576
<< ndiff >>
rect 21 210 89 224
rect 21 110 35 210
rect 67 110 89 210
rect 21 96 89 110
rect 115 156 161 224
rect 249 244 317 274
rect 249 212 263 244
rect 295 212 317 244
rect 249 198 317 212
rect 343 198 500 274
rect 526 198 572 274
rect 540 156 572 198
rect 115 142 317 156
rect 115 110 137 142
rect 169 110 317 142
rect 115 96 317 110
rect 343 142 500 156
rect 343 110 365 142
rect 397 110 500 142
rect 343 96 500 110
rect 526 151 572 156
rect 668 151 736 224
rect 526 142 736 151
rect 526 110 682 142
rect 714 110 736 142
rect 526 96 736 110
rect 762 210 838 224
rect 762 110 784 210
rect 816 110 838 210
rect 762 96 838 110
rect 864 142 932 224
rect 864 110 886 142
rect 918 110 932 142
rect 864 96 932 110
<< pdiff >>
rect 21 562 89 576
rect 21 412 35 562
rect 67 412 89 562
rect 21 398 89 412
rect 115 562 317 576
rect 115 530 137 562
rect 169 530 317 562
rect 115 516 317 530
rect 343 562 500 576
rect 343 530 365 562
rect 397 530 500 562
rect 343 516 500 530
rect 526 562 736 576
rect 526 530 548 562
rect 580 530 682 562
rect 714 530 736 562
rect 526 516 736 530
rect 115 398 161 516
rect 271 474 303 516
rect 271 414 317 474
rect 343 414 500 474
rect 526 460 594 474
rect 526 428 548 460
rect 580 428 594 460
rect 526 414 594 428
rect 668 398 736 516
rect 762 398 838 576
rect 864 562 932 576
rect 864 412 886 562
rect 918 412 932 562
rect 864 398 932 412
<< ndiffc >>
rect 35 110 67 210
rect 263 212 295 244
rect 137 110 169 142
rect 365 110 397 142
rect 682 110 714 142
rect 784 110 816 210
rect 886 110 918 142
<< pdiffc >>
rect 35 412 67 562
rect 137 530 169 562
rect 365 530 397 562
rect 548 530 580 562
rect 682 530 714 562
rect 548 428 580 460
rect 886 412 918 562
<< poly >>
rect 89 576 115 612
rect 317 576 343 612
rect 500 576 526 612
rect 736 576 762 612
rect 838 576 864 612
rect 317 474 343 516
rect 500 474 526 516
rect 89 370 115 398
rect 175 390 235 404
rect 175 370 189 390
rect 89 358 189 370
rect 221 358 235 390
rect 89 344 235 358
rect 89 224 115 344
rect 175 244 235 344
rect 317 366 343 414
rect 500 366 526 414
rect 317 352 462 366
rect 317 320 416 352
rect 448 320 462 352
rect 317 306 462 320
rect 498 352 558 366
rect 498 320 512 352
rect 544 320 558 352
rect 498 306 558 320
rect 594 347 654 361
rect 594 315 608 347
rect 640 341 654 347
rect 736 341 762 398
rect 640 315 762 341
rect 317 274 343 306
rect 500 274 526 306
rect 175 212 189 244
rect 221 212 235 244
rect 175 198 235 212
rect 317 156 343 198
rect 500 156 526 198
rect 594 211 654 315
rect 736 224 762 315
rect 838 298 864 398
rect 806 284 866 298
rect 806 252 820 284
rect 852 252 866 284
rect 806 238 866 252
rect 838 224 864 238
rect 594 179 608 211
rect 640 179 654 211
rect 594 165 654 179
rect 89 60 115 96
rect 317 60 343 96
rect 500 60 526 96
rect 736 60 762 96
rect 838 60 864 96
<< polycont >>
rect 189 358 221 390
rect 416 320 448 352
rect 512 320 544 352
rect 608 315 640 347
rect 189 212 221 244
rect 820 252 852 284
rect 608 179 640 211
<< metal1 >>
rect 0 648 960 696
rect 127 562 179 648
rect 25 412 35 562
rect 67 412 77 562
rect 127 530 137 562
rect 169 530 179 562
rect 365 562 397 572
rect 538 562 590 648
rect 538 530 548 562
rect 580 530 590 562
rect 672 562 724 648
rect 672 530 682 562
rect 714 530 724 562
rect 886 562 933 572
rect 365 460 397 530
rect 25 322 77 412
rect 179 428 397 460
rect 538 428 548 460
rect 580 428 650 460
rect 179 390 231 428
rect 179 358 189 390
rect 221 358 231 390
rect 403 352 461 380
rect 25 290 367 322
rect 403 320 416 352
rect 448 320 461 352
rect 403 315 461 320
rect 499 352 557 380
rect 499 320 512 352
rect 544 320 557 352
rect 499 315 557 320
rect 598 347 650 428
rect 918 412 933 562
rect 886 390 933 412
rect 598 315 608 347
rect 640 315 650 347
rect 25 210 77 290
rect 331 279 367 290
rect 810 279 820 284
rect 263 244 295 254
rect 331 252 820 279
rect 852 252 862 284
rect 331 247 862 252
rect 179 212 189 244
rect 221 212 263 244
rect 25 110 35 210
rect 67 110 77 210
rect 263 202 295 212
rect 365 179 608 211
rect 640 179 650 211
rect 898 210 930 390
rect 365 142 397 179
rect 127 110 137 142
rect 169 110 179 142
rect 127 24 179 110
rect 365 100 397 110
rect 672 110 682 142
rect 714 110 724 142
rect 774 110 784 210
rect 816 178 930 210
rect 816 110 840 178
rect 876 110 886 142
rect 918 110 928 142
rect 672 24 724 110
rect 876 24 928 110
rect 0 -24 960 24
<< labels >>
rlabel metal1 403 315 461 357 0 A
port 1 nsew signal input
rlabel metal1 499 315 557 357 0 B
port 2 nsew signal input
rlabel metal1 891 391 933 449 0 S
port 3 nsew signal output
rlabel metal1 27 307 69 365 0 CO
port 4 nsew signal output
rlabel metal1 0 648 960 696 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -24 960 24 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 672
string written_by scripts/ha.tcl
<< end >>
