magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797720878
<< nwell >>
rect -48 336 2448 750
<< nmos >>
rect 274 96 300 224
rect 376 96 402 224
rect 478 96 504 224
rect 580 96 606 224
rect 660 96 686 224
rect 944 96 970 224
rect 1318 96 1344 224
rect 1420 96 1446 224
rect 1522 96 1548 224
rect 1624 96 1650 224
rect 1726 96 1752 224
rect 1822 96 1848 224
rect 1902 96 1928 224
rect 2192 96 2218 224
<< pmos >>
rect 274 448 300 576
rect 376 448 402 576
rect 478 448 504 576
rect 580 448 606 576
rect 660 448 686 576
rect 944 398 970 576
rect 1318 448 1344 576
rect 1420 448 1446 576
rect 1522 448 1548 576
rect 1624 448 1650 576
rect 1726 448 1752 576
rect 1822 448 1848 576
rect 1902 448 1928 576
rect 2192 398 2218 576
<< ndiff >>
rect 206 210 274 224
rect 206 178 220 210
rect 252 178 274 210
rect 206 96 274 178
rect 300 142 376 224
rect 300 110 322 142
rect 354 110 376 142
rect 300 96 376 110
rect 402 210 478 224
rect 402 178 424 210
rect 456 178 478 210
rect 402 96 478 178
rect 504 210 580 224
rect 504 178 526 210
rect 558 178 580 210
rect 504 96 580 178
rect 606 96 660 224
rect 686 142 754 224
rect 686 110 708 142
rect 740 110 754 142
rect 686 96 754 110
rect 876 142 944 224
rect 876 110 890 142
rect 922 110 944 142
rect 876 96 944 110
rect 970 142 1038 224
rect 970 110 992 142
rect 1024 110 1038 142
rect 970 96 1038 110
rect 1250 142 1318 224
rect 1250 110 1264 142
rect 1296 110 1318 142
rect 1250 96 1318 110
rect 1344 210 1420 224
rect 1344 178 1366 210
rect 1398 178 1420 210
rect 1344 96 1420 178
rect 1446 142 1522 224
rect 1446 110 1468 142
rect 1500 110 1522 142
rect 1446 96 1522 110
rect 1548 210 1624 224
rect 1548 178 1570 210
rect 1602 178 1624 210
rect 1548 96 1624 178
rect 1650 210 1726 224
rect 1650 110 1672 210
rect 1704 110 1726 210
rect 1650 96 1726 110
rect 1752 96 1822 224
rect 1848 96 1902 224
rect 1928 142 1996 224
rect 2124 210 2192 224
rect 1928 110 1950 142
rect 1982 110 1996 142
rect 1928 96 1996 110
rect 2124 110 2138 210
rect 2170 110 2192 210
rect 2124 96 2192 110
rect 2218 210 2286 224
rect 2218 110 2240 210
rect 2272 110 2286 210
rect 2218 96 2286 110
<< pdiff >>
rect 206 494 274 576
rect 206 462 220 494
rect 252 462 274 494
rect 206 448 274 462
rect 300 562 376 576
rect 300 530 322 562
rect 354 530 376 562
rect 300 448 376 530
rect 402 494 478 576
rect 402 462 424 494
rect 456 462 478 494
rect 402 448 478 462
rect 504 494 580 576
rect 504 462 526 494
rect 558 462 580 494
rect 504 448 580 462
rect 606 448 660 576
rect 686 562 754 576
rect 686 530 708 562
rect 740 530 754 562
rect 686 448 754 530
rect 876 562 944 576
rect 876 462 890 562
rect 922 462 944 562
rect 876 398 944 462
rect 970 562 1038 576
rect 970 462 992 562
rect 1024 462 1038 562
rect 1250 562 1318 576
rect 1250 530 1264 562
rect 1296 530 1318 562
rect 970 398 1038 462
rect 1250 448 1318 530
rect 1344 494 1420 576
rect 1344 462 1366 494
rect 1398 462 1420 494
rect 1344 448 1420 462
rect 1446 562 1522 576
rect 1446 530 1468 562
rect 1500 530 1522 562
rect 1446 448 1522 530
rect 1548 494 1624 576
rect 1548 462 1570 494
rect 1602 462 1624 494
rect 1548 448 1624 462
rect 1650 562 1726 576
rect 1650 462 1672 562
rect 1704 462 1726 562
rect 1650 448 1726 462
rect 1752 448 1822 576
rect 1848 448 1902 576
rect 1928 562 1996 576
rect 1928 530 1950 562
rect 1982 530 1996 562
rect 1928 448 1996 530
rect 2124 562 2192 576
rect 2124 462 2138 562
rect 2170 462 2192 562
rect 2124 398 2192 462
rect 2218 562 2286 576
rect 2218 462 2240 562
rect 2272 462 2286 562
rect 2218 398 2286 462
<< ndiffc >>
rect 220 178 252 210
rect 322 110 354 142
rect 424 178 456 210
rect 526 178 558 210
rect 708 110 740 142
rect 890 110 922 142
rect 992 110 1024 142
rect 1264 110 1296 142
rect 1366 178 1398 210
rect 1468 110 1500 142
rect 1570 178 1602 210
rect 1672 110 1704 210
rect 1950 110 1982 142
rect 2138 110 2170 210
rect 2240 110 2272 210
<< pdiffc >>
rect 220 462 252 494
rect 322 530 354 562
rect 424 462 456 494
rect 526 462 558 494
rect 708 530 740 562
rect 890 462 922 562
rect 992 462 1024 562
rect 1264 530 1296 562
rect 1366 462 1398 494
rect 1468 530 1500 562
rect 1570 462 1602 494
rect 1672 462 1704 562
rect 1950 530 1982 562
rect 2138 462 2170 562
rect 2240 462 2272 562
<< poly >>
rect 274 576 300 612
rect 376 576 402 612
rect 478 576 504 612
rect 580 576 606 612
rect 660 576 686 612
rect 944 576 970 612
rect 1318 576 1344 612
rect 1420 576 1446 612
rect 1522 576 1548 612
rect 1624 576 1650 612
rect 1726 576 1752 612
rect 1822 576 1848 612
rect 1902 576 1928 612
rect 2192 576 2218 612
rect 786 494 846 508
rect 786 462 800 494
rect 832 462 846 494
rect 786 448 846 462
rect 274 434 300 448
rect 257 420 317 434
rect 257 388 271 420
rect 303 388 317 420
rect 257 374 317 388
rect 274 224 300 374
rect 376 298 402 448
rect 478 366 504 448
rect 461 352 521 366
rect 461 320 475 352
rect 507 320 521 352
rect 461 306 521 320
rect 359 284 419 298
rect 359 252 373 284
rect 405 252 419 284
rect 359 238 419 252
rect 376 224 402 238
rect 478 224 504 306
rect 580 298 606 448
rect 660 434 686 448
rect 643 420 703 434
rect 643 388 657 420
rect 689 388 703 420
rect 643 374 703 388
rect 563 284 623 298
rect 563 252 577 284
rect 609 252 623 284
rect 563 238 623 252
rect 580 224 606 238
rect 660 224 686 374
rect 803 342 829 448
rect 1052 494 1112 508
rect 1052 462 1066 494
rect 1098 462 1112 494
rect 1052 448 1112 462
rect 2026 494 2086 508
rect 2026 462 2040 494
rect 2072 462 2086 494
rect 2026 448 2086 462
rect 944 342 970 398
rect 803 316 970 342
rect 803 224 829 316
rect 944 224 970 316
rect 786 210 846 224
rect 786 178 800 210
rect 832 178 846 210
rect 786 164 846 178
rect 1069 156 1095 448
rect 1318 264 1344 448
rect 1420 434 1446 448
rect 1403 420 1463 434
rect 1403 388 1417 420
rect 1449 388 1463 420
rect 1403 374 1463 388
rect 1158 238 1344 264
rect 1158 210 1218 238
rect 1318 224 1344 238
rect 1420 224 1446 374
rect 1522 298 1548 448
rect 1624 366 1650 448
rect 1726 366 1752 448
rect 1607 352 1667 366
rect 1607 320 1621 352
rect 1653 320 1667 352
rect 1607 306 1667 320
rect 1709 352 1769 366
rect 1709 320 1723 352
rect 1755 320 1769 352
rect 1709 306 1769 320
rect 1505 284 1565 298
rect 1505 252 1519 284
rect 1551 252 1565 284
rect 1505 238 1565 252
rect 1522 224 1548 238
rect 1624 224 1650 306
rect 1726 224 1752 306
rect 1822 298 1848 448
rect 1902 434 1928 448
rect 1885 420 1945 434
rect 1885 388 1899 420
rect 1931 388 1945 420
rect 1885 374 1945 388
rect 1805 284 1865 298
rect 1805 252 1819 284
rect 1851 252 1865 284
rect 1805 238 1865 252
rect 1822 224 1848 238
rect 1902 224 1928 374
rect 2043 342 2069 448
rect 2192 342 2218 398
rect 2043 316 2218 342
rect 2043 224 2069 316
rect 2192 224 2218 316
rect 1158 178 1172 210
rect 1204 178 1218 210
rect 1158 164 1218 178
rect 1052 142 1112 156
rect 1052 110 1066 142
rect 1098 110 1112 142
rect 1052 96 1112 110
rect 2026 210 2086 224
rect 2026 178 2040 210
rect 2072 178 2086 210
rect 2026 164 2086 178
rect 274 60 300 96
rect 376 60 402 96
rect 478 60 504 96
rect 580 60 606 96
rect 660 60 686 96
rect 944 60 970 96
rect 1318 60 1344 96
rect 1420 60 1446 96
rect 1522 60 1548 96
rect 1624 60 1650 96
rect 1726 60 1752 96
rect 1822 60 1848 96
rect 1902 60 1928 96
rect 2192 60 2218 96
<< polycont >>
rect 800 462 832 494
rect 271 388 303 420
rect 475 320 507 352
rect 373 252 405 284
rect 657 388 689 420
rect 577 252 609 284
rect 1066 462 1098 494
rect 2040 462 2072 494
rect 800 178 832 210
rect 1417 388 1449 420
rect 1621 320 1653 352
rect 1723 320 1755 352
rect 1519 252 1551 284
rect 1899 388 1931 420
rect 1819 252 1851 284
rect 1172 178 1204 210
rect 1066 110 1098 142
rect 2040 178 2072 210
<< metal1 >>
rect 0 648 2400 696
rect 312 562 364 648
rect 312 530 322 562
rect 354 530 364 562
rect 698 562 750 648
rect 698 530 708 562
rect 740 530 750 562
rect 880 562 932 648
rect 1254 562 1306 648
rect 1940 562 1992 648
rect 210 462 220 494
rect 252 462 424 494
rect 456 462 466 494
rect 516 462 526 494
rect 558 462 800 494
rect 832 462 842 494
rect 880 462 890 562
rect 922 462 932 562
rect 982 462 992 562
rect 1024 494 1034 562
rect 1254 530 1264 562
rect 1296 530 1306 562
rect 1458 530 1468 562
rect 1500 530 1672 562
rect 1024 462 1066 494
rect 1098 462 1108 494
rect 1356 462 1366 494
rect 1398 462 1570 494
rect 1602 462 1612 494
rect 1662 462 1672 530
rect 1704 494 1714 562
rect 1940 530 1950 562
rect 1982 530 1992 562
rect 2128 562 2180 648
rect 1704 462 2040 494
rect 2072 462 2082 494
rect 2128 462 2138 562
rect 2170 462 2180 562
rect 2230 462 2240 562
rect 2272 462 2282 562
rect 115 420 173 441
rect 115 388 271 420
rect 303 388 657 420
rect 689 388 1417 420
rect 1449 388 1899 420
rect 1931 388 1941 420
rect 19 352 77 357
rect 19 320 475 352
rect 507 320 1621 352
rect 1653 320 1723 352
rect 1755 320 1765 352
rect 19 315 77 320
rect 115 252 373 284
rect 405 252 577 284
rect 609 252 1519 284
rect 1551 252 1819 284
rect 1851 252 1861 284
rect 115 231 173 252
rect 2230 210 2282 462
rect 210 178 220 210
rect 252 178 424 210
rect 456 178 466 210
rect 516 178 526 210
rect 558 178 800 210
rect 832 178 1172 210
rect 1204 178 1214 210
rect 1356 178 1366 210
rect 1398 178 1570 210
rect 1602 178 1612 210
rect 1662 142 1672 210
rect 312 110 322 142
rect 354 110 364 142
rect 312 24 364 110
rect 698 110 708 142
rect 740 110 750 142
rect 698 24 750 110
rect 880 110 890 142
rect 922 110 932 142
rect 982 110 992 142
rect 1024 110 1066 142
rect 1098 110 1108 142
rect 1254 110 1264 142
rect 1296 110 1306 142
rect 1458 110 1468 142
rect 1500 110 1672 142
rect 1704 178 2040 210
rect 2072 178 2082 210
rect 1704 110 1714 178
rect 1940 110 1950 142
rect 1982 110 1992 142
rect 880 24 932 110
rect 1254 24 1306 110
rect 1940 24 1992 110
rect 2128 110 2138 210
rect 2170 110 2180 210
rect 2230 110 2240 210
rect 2272 110 2282 210
rect 2128 24 2180 110
rect 0 -24 2400 24
<< labels >>
rlabel metal1 115 399 173 441 0 A
port 1 nsew signal input
rlabel metal1 115 231 173 273 0 B
port 2 nsew signal input
rlabel metal1 19 315 77 357 0 CI
port 3 nsew signal input
rlabel metal1 2235 307 2277 365 0 S
port 4 nsew signal output
rlabel metal1 987 475 1029 533 0 CO
port 5 nsew signal output
rlabel metal1 0 648 2400 696 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -24 2400 24 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 672
string written_by scripts/fa.tcl
<< end >>
