magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797723861
<< nwell >>
rect -48 336 1968 750
<< nmos >>
rect 89 96 115 180
rect 191 96 217 180
rect 438 96 464 156
rect 517 96 543 156
rect 675 96 701 156
rect 755 96 781 156
rect 857 96 883 156
rect 1064 96 1090 156
rect 1144 96 1170 156
rect 1302 96 1328 156
rect 1382 96 1408 156
rect 1484 96 1510 156
rect 1688 96 1714 224
rect 1790 96 1816 224
<< pmos >>
rect 89 448 115 576
rect 191 448 217 576
rect 438 516 464 576
rect 517 516 543 576
rect 675 516 701 576
rect 755 516 781 576
rect 857 516 883 576
rect 1064 516 1090 576
rect 1144 516 1170 576
rect 1302 516 1328 576
rect 1382 516 1408 576
rect 1484 516 1510 576
rect 1688 398 1714 576
rect 1790 398 1816 576
<< ndiff >>
rect 21 142 89 180
rect 21 110 35 142
rect 67 110 89 142
rect 21 96 89 110
rect 115 142 191 180
rect 115 110 137 142
rect 169 110 191 142
rect 115 96 191 110
rect 217 142 285 180
rect 1620 210 1688 224
rect 217 110 239 142
rect 271 110 285 142
rect 217 96 285 110
rect 370 142 438 156
rect 370 110 384 142
rect 416 110 438 142
rect 370 96 438 110
rect 464 96 517 156
rect 543 142 675 156
rect 543 110 593 142
rect 625 110 675 142
rect 543 96 675 110
rect 701 96 755 156
rect 781 142 857 156
rect 781 110 803 142
rect 835 110 857 142
rect 781 96 857 110
rect 883 142 951 156
rect 883 110 905 142
rect 937 110 951 142
rect 883 96 951 110
rect 996 142 1064 156
rect 996 110 1010 142
rect 1042 110 1064 142
rect 996 96 1064 110
rect 1090 96 1144 156
rect 1170 142 1302 156
rect 1170 110 1220 142
rect 1252 110 1302 142
rect 1170 96 1302 110
rect 1328 96 1382 156
rect 1408 142 1484 156
rect 1408 110 1430 142
rect 1462 110 1484 142
rect 1408 96 1484 110
rect 1510 142 1578 156
rect 1510 110 1532 142
rect 1564 110 1578 142
rect 1510 96 1578 110
rect 1620 110 1634 210
rect 1666 110 1688 210
rect 1620 96 1688 110
rect 1714 210 1790 224
rect 1714 110 1736 210
rect 1768 110 1790 210
rect 1714 96 1790 110
rect 1816 210 1884 224
rect 1816 110 1838 210
rect 1870 110 1884 210
rect 1816 96 1884 110
<< pdiff >>
rect 21 562 89 576
rect 21 462 35 562
rect 67 462 89 562
rect 21 448 89 462
rect 115 562 191 576
rect 115 530 137 562
rect 169 530 191 562
rect 115 448 191 530
rect 217 562 285 576
rect 217 462 239 562
rect 271 462 285 562
rect 370 562 438 576
rect 370 530 384 562
rect 416 530 438 562
rect 370 516 438 530
rect 464 516 517 576
rect 543 562 675 576
rect 543 530 593 562
rect 625 530 675 562
rect 543 516 675 530
rect 701 516 755 576
rect 781 562 857 576
rect 781 530 803 562
rect 835 530 857 562
rect 781 516 857 530
rect 883 562 951 576
rect 883 530 905 562
rect 937 530 951 562
rect 883 516 951 530
rect 996 562 1064 576
rect 996 530 1010 562
rect 1042 530 1064 562
rect 996 516 1064 530
rect 1090 516 1144 576
rect 1170 562 1302 576
rect 1170 530 1220 562
rect 1252 530 1302 562
rect 1170 516 1302 530
rect 1328 516 1382 576
rect 1408 562 1484 576
rect 1408 530 1430 562
rect 1462 530 1484 562
rect 1408 516 1484 530
rect 1510 562 1578 576
rect 1510 530 1532 562
rect 1564 530 1578 562
rect 1510 516 1578 530
rect 1620 562 1688 576
rect 217 448 285 462
rect 1620 462 1634 562
rect 1666 462 1688 562
rect 1620 398 1688 462
rect 1714 562 1790 576
rect 1714 462 1736 562
rect 1768 462 1790 562
rect 1714 398 1790 462
rect 1816 562 1884 576
rect 1816 462 1838 562
rect 1870 462 1884 562
rect 1816 398 1884 462
<< ndiffc >>
rect 35 110 67 142
rect 137 110 169 142
rect 239 110 271 142
rect 384 110 416 142
rect 593 110 625 142
rect 803 110 835 142
rect 905 110 937 142
rect 1010 110 1042 142
rect 1220 110 1252 142
rect 1430 110 1462 142
rect 1532 110 1564 142
rect 1634 110 1666 210
rect 1736 110 1768 210
rect 1838 110 1870 210
<< pdiffc >>
rect 35 462 67 562
rect 137 530 169 562
rect 239 462 271 562
rect 384 530 416 562
rect 593 530 625 562
rect 803 530 835 562
rect 905 530 937 562
rect 1010 530 1042 562
rect 1220 530 1252 562
rect 1430 530 1462 562
rect 1532 530 1564 562
rect 1634 462 1666 562
rect 1736 462 1768 562
rect 1838 462 1870 562
<< poly >>
rect 89 576 115 612
rect 191 576 217 612
rect 438 576 464 612
rect 517 576 543 612
rect 675 576 701 612
rect 755 576 781 612
rect 857 576 883 612
rect 1064 576 1090 612
rect 1144 576 1170 612
rect 1302 576 1328 612
rect 1382 576 1408 612
rect 1484 576 1510 612
rect 1688 576 1714 612
rect 1790 576 1816 612
rect 89 434 115 448
rect 89 420 152 434
rect 89 388 106 420
rect 138 388 152 420
rect 89 374 152 388
rect 89 180 115 374
rect 191 298 217 448
rect 302 420 362 434
rect 302 388 316 420
rect 348 388 362 420
rect 302 374 362 388
rect 174 284 234 298
rect 174 252 188 284
rect 220 252 234 284
rect 174 238 234 252
rect 191 180 217 238
rect 319 230 345 374
rect 438 230 464 516
rect 517 434 543 516
rect 675 434 701 516
rect 500 420 560 434
rect 500 388 514 420
rect 546 388 560 420
rect 658 420 718 434
rect 658 417 672 420
rect 500 374 560 388
rect 596 391 672 417
rect 500 284 560 298
rect 500 252 514 284
rect 546 281 560 284
rect 596 281 622 391
rect 658 388 672 391
rect 704 388 718 420
rect 658 374 718 388
rect 755 366 781 516
rect 857 502 883 516
rect 1064 502 1090 516
rect 840 488 900 502
rect 840 456 854 488
rect 886 456 900 488
rect 840 442 900 456
rect 1030 488 1090 502
rect 1030 456 1044 488
rect 1076 456 1090 488
rect 1030 442 1090 456
rect 755 352 815 366
rect 755 320 769 352
rect 801 320 815 352
rect 755 306 815 320
rect 546 255 622 281
rect 658 284 718 298
rect 546 252 560 255
rect 500 238 560 252
rect 658 252 672 284
rect 704 252 718 284
rect 658 238 718 252
rect 302 216 362 230
rect 302 184 316 216
rect 348 184 362 216
rect 302 170 362 184
rect 404 216 464 230
rect 404 184 418 216
rect 450 184 464 216
rect 404 170 464 184
rect 438 156 464 170
rect 517 156 543 238
rect 675 156 701 238
rect 755 156 781 306
rect 857 230 883 442
rect 1064 366 1090 442
rect 1144 434 1170 516
rect 1127 420 1187 434
rect 1127 388 1141 420
rect 1173 388 1187 420
rect 1302 417 1328 516
rect 1127 374 1187 388
rect 1223 391 1328 417
rect 1030 352 1090 366
rect 1030 320 1044 352
rect 1076 320 1090 352
rect 1030 306 1090 320
rect 1064 230 1090 306
rect 1127 284 1187 298
rect 1127 252 1141 284
rect 1173 281 1187 284
rect 1223 281 1249 391
rect 1382 366 1408 516
rect 1484 502 1510 516
rect 1467 488 1527 502
rect 1467 456 1481 488
rect 1513 456 1527 488
rect 1467 442 1527 456
rect 1382 352 1442 366
rect 1382 320 1396 352
rect 1428 320 1442 352
rect 1382 306 1442 320
rect 1173 255 1249 281
rect 1285 284 1345 298
rect 1173 252 1187 255
rect 1127 238 1187 252
rect 1285 252 1299 284
rect 1331 252 1345 284
rect 1285 238 1345 252
rect 840 216 900 230
rect 840 184 854 216
rect 886 184 900 216
rect 840 170 900 184
rect 1030 216 1090 230
rect 1030 184 1044 216
rect 1076 184 1090 216
rect 1030 170 1090 184
rect 857 156 883 170
rect 1064 156 1090 170
rect 1144 156 1170 238
rect 1302 156 1328 238
rect 1382 156 1408 306
rect 1484 296 1510 442
rect 1688 296 1714 398
rect 1790 366 1816 398
rect 1756 352 1816 366
rect 1756 320 1770 352
rect 1802 320 1816 352
rect 1756 306 1816 320
rect 1484 270 1714 296
rect 1484 230 1510 270
rect 1467 216 1527 230
rect 1688 224 1714 270
rect 1790 224 1816 306
rect 1467 184 1481 216
rect 1513 184 1527 216
rect 1467 170 1527 184
rect 1484 156 1510 170
rect 89 60 115 96
rect 191 60 217 96
rect 438 60 464 96
rect 517 60 543 96
rect 675 60 701 96
rect 755 60 781 96
rect 857 60 883 96
rect 1064 60 1090 96
rect 1144 60 1170 96
rect 1302 60 1328 96
rect 1382 60 1408 96
rect 1484 60 1510 96
rect 1688 60 1714 96
rect 1790 60 1816 96
<< polycont >>
rect 106 388 138 420
rect 316 388 348 420
rect 188 252 220 284
rect 514 388 546 420
rect 514 252 546 284
rect 672 388 704 420
rect 854 456 886 488
rect 1044 456 1076 488
rect 769 320 801 352
rect 672 252 704 284
rect 316 184 348 216
rect 418 184 450 216
rect 1141 388 1173 420
rect 1044 320 1076 352
rect 1141 252 1173 284
rect 1481 456 1513 488
rect 1396 320 1428 352
rect 1299 252 1331 284
rect 854 184 886 216
rect 1044 184 1076 216
rect 1770 320 1802 352
rect 1481 184 1513 216
<< metal1 >>
rect 0 648 1920 696
rect 35 562 67 572
rect 127 562 179 648
rect 127 530 137 562
rect 169 530 179 562
rect 239 562 271 572
rect 35 284 67 462
rect 374 562 426 648
rect 374 530 384 562
rect 416 530 426 562
rect 593 562 625 572
rect 793 562 845 648
rect 1000 562 1052 648
rect 793 530 803 562
rect 835 530 845 562
rect 895 530 905 562
rect 937 530 964 562
rect 1000 530 1010 562
rect 1042 530 1052 562
rect 1220 562 1252 572
rect 1420 562 1472 648
rect 1634 562 1666 572
rect 1420 530 1430 562
rect 1462 530 1472 562
rect 1522 530 1532 562
rect 1564 530 1591 562
rect 106 420 173 441
rect 138 388 173 420
rect 239 420 271 462
rect 593 488 625 530
rect 932 488 964 530
rect 1220 488 1252 530
rect 593 456 854 488
rect 886 456 896 488
rect 932 456 1044 488
rect 1076 456 1086 488
rect 1220 456 1481 488
rect 1513 456 1523 488
rect 239 388 316 420
rect 348 388 514 420
rect 546 388 625 420
rect 662 388 672 420
rect 704 388 1141 420
rect 1173 388 1252 420
rect 106 378 173 388
rect 593 284 625 388
rect 759 320 769 352
rect 801 320 1044 352
rect 1076 320 1086 352
rect 1220 284 1252 388
rect 1559 352 1591 530
rect 1386 320 1396 352
rect 1428 320 1591 352
rect 35 252 188 284
rect 220 252 514 284
rect 546 252 556 284
rect 593 252 672 284
rect 704 252 1141 284
rect 1173 252 1183 284
rect 1220 252 1299 284
rect 1331 252 1341 284
rect 35 142 67 252
rect 239 184 316 216
rect 348 184 358 216
rect 408 184 418 216
rect 450 184 557 216
rect 239 142 271 184
rect 499 147 557 184
rect 593 184 854 216
rect 886 184 896 216
rect 932 184 1044 216
rect 1076 184 1086 216
rect 1220 184 1481 216
rect 1513 184 1523 216
rect 593 142 625 184
rect 932 142 964 184
rect 1220 142 1252 184
rect 1559 142 1591 320
rect 35 100 67 110
rect 127 110 137 142
rect 169 110 179 142
rect 127 24 179 110
rect 239 100 271 110
rect 374 110 384 142
rect 416 110 426 142
rect 374 24 426 110
rect 593 100 625 110
rect 793 110 803 142
rect 835 110 845 142
rect 895 110 905 142
rect 937 110 964 142
rect 1000 110 1010 142
rect 1042 110 1052 142
rect 793 24 845 110
rect 1000 24 1052 110
rect 1220 100 1252 110
rect 1420 110 1430 142
rect 1462 110 1472 142
rect 1522 110 1532 142
rect 1564 110 1591 142
rect 1726 562 1778 648
rect 1726 462 1736 562
rect 1768 462 1778 562
rect 1838 562 1870 572
rect 1634 357 1666 462
rect 1838 365 1870 462
rect 1634 352 1709 357
rect 1770 352 1802 362
rect 1634 320 1770 352
rect 1634 315 1709 320
rect 1634 210 1666 315
rect 1770 310 1802 320
rect 1838 307 1893 365
rect 1838 210 1870 307
rect 1420 24 1472 110
rect 1634 100 1666 110
rect 1726 110 1736 210
rect 1768 110 1778 210
rect 1726 24 1778 110
rect 1838 100 1870 110
rect 0 -24 1920 24
<< labels >>
rlabel metal1 499 147 557 189 0 D
port 1 nsew signal input
rlabel metal1 115 399 173 441 0 CLK
port 2 nsew signal input
rlabel metal1 1651 315 1709 357 0 Q
port 3 nsew signal output
rlabel metal1 1851 307 1893 365 0 QN
port 4 nsew signal output
rlabel metal1 0 648 1920 696 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -24 1920 24 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1920 672
string written_by scripts/dff.tcl
<< end >>
