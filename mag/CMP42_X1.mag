magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797785160
<< nwell >>
rect -48 336 4752 750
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
rect 2578 96 2604 224
rect 2680 96 2706 224
rect 2782 96 2808 224
rect 2884 96 2910 224
rect 2964 96 2990 224
rect 3248 96 3274 224
rect 3622 96 3648 224
rect 3724 96 3750 224
rect 3826 96 3852 224
rect 3928 96 3954 224
rect 4030 96 4056 224
rect 4126 96 4152 224
rect 4206 96 4232 224
rect 4496 96 4522 224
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
rect 2578 448 2604 576
rect 2680 448 2706 576
rect 2782 448 2808 576
rect 2884 448 2910 576
rect 2964 448 2990 576
rect 3248 398 3274 576
rect 3622 448 3648 576
rect 3724 448 3750 576
rect 3826 448 3852 576
rect 3928 448 3954 576
rect 4030 448 4056 576
rect 4126 448 4152 576
rect 4206 448 4232 576
rect 4496 398 4522 576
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
rect 2510 210 2578 224
rect 2510 178 2524 210
rect 2556 178 2578 210
rect 2510 96 2578 178
rect 2604 142 2680 224
rect 2604 110 2626 142
rect 2658 110 2680 142
rect 2604 96 2680 110
rect 2706 210 2782 224
rect 2706 178 2728 210
rect 2760 178 2782 210
rect 2706 96 2782 178
rect 2808 210 2884 224
rect 2808 178 2830 210
rect 2862 178 2884 210
rect 2808 96 2884 178
rect 2910 96 2964 224
rect 2990 142 3058 224
rect 2990 110 3012 142
rect 3044 110 3058 142
rect 2990 96 3058 110
rect 3180 142 3248 224
rect 3180 110 3194 142
rect 3226 110 3248 142
rect 3180 96 3248 110
rect 3274 142 3342 224
rect 3274 110 3296 142
rect 3328 110 3342 142
rect 3274 96 3342 110
rect 3554 142 3622 224
rect 3554 110 3568 142
rect 3600 110 3622 142
rect 3554 96 3622 110
rect 3648 210 3724 224
rect 3648 178 3670 210
rect 3702 178 3724 210
rect 3648 96 3724 178
rect 3750 142 3826 224
rect 3750 110 3772 142
rect 3804 110 3826 142
rect 3750 96 3826 110
rect 3852 210 3928 224
rect 3852 178 3874 210
rect 3906 178 3928 210
rect 3852 96 3928 178
rect 3954 210 4030 224
rect 3954 110 3976 210
rect 4008 110 4030 210
rect 3954 96 4030 110
rect 4056 96 4126 224
rect 4152 96 4206 224
rect 4232 142 4300 224
rect 4428 210 4496 224
rect 4232 110 4254 142
rect 4286 110 4300 142
rect 4232 96 4300 110
rect 4428 110 4442 210
rect 4474 110 4496 210
rect 4428 96 4496 110
rect 4522 210 4590 224
rect 4522 110 4544 210
rect 4576 110 4590 210
rect 4522 96 4590 110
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
rect 2510 494 2578 576
rect 2510 462 2524 494
rect 2556 462 2578 494
rect 2510 448 2578 462
rect 2604 562 2680 576
rect 2604 530 2626 562
rect 2658 530 2680 562
rect 2604 448 2680 530
rect 2706 494 2782 576
rect 2706 462 2728 494
rect 2760 462 2782 494
rect 2706 448 2782 462
rect 2808 494 2884 576
rect 2808 462 2830 494
rect 2862 462 2884 494
rect 2808 448 2884 462
rect 2910 448 2964 576
rect 2990 562 3058 576
rect 2990 530 3012 562
rect 3044 530 3058 562
rect 2990 448 3058 530
rect 3180 562 3248 576
rect 3180 462 3194 562
rect 3226 462 3248 562
rect 3180 398 3248 462
rect 3274 562 3342 576
rect 3274 462 3296 562
rect 3328 462 3342 562
rect 3554 562 3622 576
rect 3554 530 3568 562
rect 3600 530 3622 562
rect 3274 398 3342 462
rect 3554 448 3622 530
rect 3648 494 3724 576
rect 3648 462 3670 494
rect 3702 462 3724 494
rect 3648 448 3724 462
rect 3750 562 3826 576
rect 3750 530 3772 562
rect 3804 530 3826 562
rect 3750 448 3826 530
rect 3852 494 3928 576
rect 3852 462 3874 494
rect 3906 462 3928 494
rect 3852 448 3928 462
rect 3954 562 4030 576
rect 3954 462 3976 562
rect 4008 462 4030 562
rect 3954 448 4030 462
rect 4056 448 4126 576
rect 4152 448 4206 576
rect 4232 562 4300 576
rect 4232 530 4254 562
rect 4286 530 4300 562
rect 4232 448 4300 530
rect 4428 562 4496 576
rect 4428 462 4442 562
rect 4474 462 4496 562
rect 4428 398 4496 462
rect 4522 562 4590 576
rect 4522 462 4544 562
rect 4576 462 4590 562
rect 4522 398 4590 462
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
rect 2524 178 2556 210
rect 2626 110 2658 142
rect 2728 178 2760 210
rect 2830 178 2862 210
rect 3012 110 3044 142
rect 3194 110 3226 142
rect 3296 110 3328 142
rect 3568 110 3600 142
rect 3670 178 3702 210
rect 3772 110 3804 142
rect 3874 178 3906 210
rect 3976 110 4008 210
rect 4254 110 4286 142
rect 4442 110 4474 210
rect 4544 110 4576 210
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
rect 2524 462 2556 494
rect 2626 530 2658 562
rect 2728 462 2760 494
rect 2830 462 2862 494
rect 3012 530 3044 562
rect 3194 462 3226 562
rect 3296 462 3328 562
rect 3568 530 3600 562
rect 3670 462 3702 494
rect 3772 530 3804 562
rect 3874 462 3906 494
rect 3976 462 4008 562
rect 4254 530 4286 562
rect 4442 462 4474 562
rect 4544 462 4576 562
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
rect 2578 576 2604 612
rect 2680 576 2706 612
rect 2782 576 2808 612
rect 2884 576 2910 612
rect 2964 576 2990 612
rect 3248 576 3274 612
rect 3622 576 3648 612
rect 3724 576 3750 612
rect 3826 576 3852 612
rect 3928 576 3954 612
rect 4030 576 4056 612
rect 4126 576 4152 612
rect 4206 576 4232 612
rect 4496 576 4522 612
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
rect 3090 494 3150 508
rect 3090 462 3104 494
rect 3136 462 3150 494
rect 3090 448 3150 462
rect 2578 434 2604 448
rect 2561 420 2621 434
rect 2192 342 2218 398
rect 2561 388 2575 420
rect 2607 388 2621 420
rect 2561 374 2621 388
rect 2043 316 2218 342
rect 2043 224 2069 316
rect 2192 224 2218 316
rect 2578 224 2604 374
rect 2680 298 2706 448
rect 2782 366 2808 448
rect 2765 352 2825 366
rect 2765 320 2779 352
rect 2811 320 2825 352
rect 2765 306 2825 320
rect 2663 284 2723 298
rect 2663 252 2677 284
rect 2709 252 2723 284
rect 2663 238 2723 252
rect 2680 224 2706 238
rect 2782 224 2808 306
rect 2884 298 2910 448
rect 2964 434 2990 448
rect 2947 420 3007 434
rect 2947 388 2961 420
rect 2993 388 3007 420
rect 2947 374 3007 388
rect 2867 284 2927 298
rect 2867 252 2881 284
rect 2913 252 2927 284
rect 2867 238 2927 252
rect 2884 224 2910 238
rect 2964 224 2990 374
rect 3107 342 3133 448
rect 3356 494 3416 508
rect 3356 462 3370 494
rect 3402 462 3416 494
rect 3356 448 3416 462
rect 4330 494 4390 508
rect 4330 462 4344 494
rect 4376 462 4390 494
rect 4330 448 4390 462
rect 3248 342 3274 398
rect 3107 316 3274 342
rect 3107 224 3133 316
rect 3248 224 3274 316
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
rect 3090 210 3150 224
rect 3090 178 3104 210
rect 3136 178 3150 210
rect 3090 164 3150 178
rect 3373 156 3399 448
rect 3622 264 3648 448
rect 3724 434 3750 448
rect 3707 420 3767 434
rect 3707 388 3721 420
rect 3753 388 3767 420
rect 3707 374 3767 388
rect 3462 238 3648 264
rect 3462 210 3522 238
rect 3622 224 3648 238
rect 3724 224 3750 374
rect 3826 298 3852 448
rect 3928 366 3954 448
rect 4030 366 4056 448
rect 3911 352 3971 366
rect 3911 320 3925 352
rect 3957 320 3971 352
rect 3911 306 3971 320
rect 4013 352 4073 366
rect 4013 320 4027 352
rect 4059 320 4073 352
rect 4013 306 4073 320
rect 3809 284 3869 298
rect 3809 252 3823 284
rect 3855 252 3869 284
rect 3809 238 3869 252
rect 3826 224 3852 238
rect 3928 224 3954 306
rect 4030 224 4056 306
rect 4126 298 4152 448
rect 4206 434 4232 448
rect 4189 420 4249 434
rect 4189 388 4203 420
rect 4235 388 4249 420
rect 4189 374 4249 388
rect 4109 284 4169 298
rect 4109 252 4123 284
rect 4155 252 4169 284
rect 4109 238 4169 252
rect 4126 224 4152 238
rect 4206 224 4232 374
rect 4347 342 4373 448
rect 4496 342 4522 398
rect 4347 316 4522 342
rect 4347 224 4373 316
rect 4496 224 4522 316
rect 3462 178 3476 210
rect 3508 178 3522 210
rect 3462 164 3522 178
rect 3356 142 3416 156
rect 3356 110 3370 142
rect 3402 110 3416 142
rect 3356 96 3416 110
rect 4330 210 4390 224
rect 4330 178 4344 210
rect 4376 178 4390 210
rect 4330 164 4390 178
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
rect 2578 60 2604 96
rect 2680 60 2706 96
rect 2782 60 2808 96
rect 2884 60 2910 96
rect 2964 60 2990 96
rect 3248 60 3274 96
rect 3622 60 3648 96
rect 3724 60 3750 96
rect 3826 60 3852 96
rect 3928 60 3954 96
rect 4030 60 4056 96
rect 4126 60 4152 96
rect 4206 60 4232 96
rect 4496 60 4522 96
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
rect 3104 462 3136 494
rect 2575 388 2607 420
rect 2779 320 2811 352
rect 2677 252 2709 284
rect 2961 388 2993 420
rect 2881 252 2913 284
rect 3370 462 3402 494
rect 4344 462 4376 494
rect 1172 178 1204 210
rect 1066 110 1098 142
rect 2040 178 2072 210
rect 3104 178 3136 210
rect 3721 388 3753 420
rect 3925 320 3957 352
rect 4027 320 4059 352
rect 3823 252 3855 284
rect 4203 388 4235 420
rect 4123 252 4155 284
rect 3476 178 3508 210
rect 3370 110 3402 142
rect 4344 178 4376 210
<< metal1 >>
rect 0 648 4704 696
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
rect 2616 562 2668 648
rect 1704 462 2040 494
rect 2072 462 2082 494
rect 2128 462 2138 562
rect 2170 462 2180 562
rect 2230 462 2240 562
rect 2272 462 2282 562
rect 2616 530 2626 562
rect 2658 530 2668 562
rect 3002 562 3054 648
rect 3002 530 3012 562
rect 3044 530 3054 562
rect 3184 562 3236 648
rect 3558 562 3610 648
rect 4244 562 4296 648
rect 2514 462 2524 494
rect 2556 462 2728 494
rect 2760 462 2770 494
rect 2820 462 2830 494
rect 2862 462 3104 494
rect 3136 462 3146 494
rect 3184 462 3194 562
rect 3226 462 3236 562
rect 3286 462 3296 562
rect 3328 494 3338 562
rect 3558 530 3568 562
rect 3600 530 3610 562
rect 3762 530 3772 562
rect 3804 530 3976 562
rect 3328 462 3370 494
rect 3402 462 3412 494
rect 3660 462 3670 494
rect 3702 462 3874 494
rect 3906 462 3916 494
rect 3966 462 3976 530
rect 4008 494 4018 562
rect 4244 530 4254 562
rect 4286 530 4296 562
rect 4432 562 4484 648
rect 4008 462 4344 494
rect 4376 462 4386 494
rect 4432 462 4442 562
rect 4474 462 4484 562
rect 4534 462 4544 562
rect 4576 462 4586 562
rect 115 420 173 441
rect 2230 440 2282 462
rect 115 388 271 420
rect 303 388 657 420
rect 689 388 1417 420
rect 1449 388 1899 420
rect 1931 388 1941 420
rect 2230 400 2236 440
rect 2276 400 2282 440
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
rect 2230 210 2282 400
rect 2419 440 2477 441
rect 2419 400 2428 440
rect 2468 420 2477 440
rect 2468 400 2575 420
rect 2419 388 2575 400
rect 2607 388 2961 420
rect 2993 388 3721 420
rect 3753 388 4203 420
rect 4235 388 4245 420
rect 2323 352 2381 357
rect 2323 320 2779 352
rect 2811 320 3925 352
rect 3957 320 4027 352
rect 4059 320 4069 352
rect 2323 315 2381 320
rect 2419 252 2677 284
rect 2709 252 2881 284
rect 2913 252 3823 284
rect 3855 252 4123 284
rect 4155 252 4165 284
rect 2419 231 2477 252
rect 4534 210 4586 462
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
rect 2514 178 2524 210
rect 2556 178 2728 210
rect 2760 178 2770 210
rect 2820 178 2830 210
rect 2862 178 3104 210
rect 3136 178 3476 210
rect 3508 178 3518 210
rect 3660 178 3670 210
rect 3702 178 3874 210
rect 3906 178 3916 210
rect 3966 142 3976 210
rect 2616 110 2626 142
rect 2658 110 2668 142
rect 2128 24 2180 110
rect 2616 24 2668 110
rect 3002 110 3012 142
rect 3044 110 3054 142
rect 3002 24 3054 110
rect 3184 110 3194 142
rect 3226 110 3236 142
rect 3286 110 3296 142
rect 3328 110 3370 142
rect 3402 110 3412 142
rect 3558 110 3568 142
rect 3600 110 3610 142
rect 3762 110 3772 142
rect 3804 110 3976 142
rect 4008 178 4344 210
rect 4376 178 4386 210
rect 4008 110 4018 178
rect 4244 110 4254 142
rect 4286 110 4296 142
rect 3184 24 3236 110
rect 3558 24 3610 110
rect 4244 24 4296 110
rect 4432 110 4442 210
rect 4474 110 4484 210
rect 4534 110 4544 210
rect 4576 110 4586 210
rect 4432 24 4484 110
rect 0 -24 4704 24
<< via1 >>
rect 2236 400 2276 440
rect 2428 400 2468 440
<< metal2 >>
rect 2226 440 2478 441
rect 2226 400 2236 440
rect 2276 400 2428 440
rect 2468 400 2478 440
rect 2226 399 2478 400
<< labels >>
rlabel metal1 115 399 173 441 0 X1
port 1 nsew signal input
rlabel metal1 115 231 173 273 0 X2
port 2 nsew signal input
rlabel metal1 19 315 77 357 0 X3
port 3 nsew signal input
rlabel metal1 2419 231 2477 273 0 X4
port 4 nsew signal input
rlabel metal1 2323 315 2381 357 0 CIN
port 5 nsew signal input
rlabel metal1 4539 307 4581 365 0 SUM
port 6 nsew signal output
rlabel metal1 3291 475 3333 533 0 CARRY
port 7 nsew signal output
rlabel metal1 987 475 1029 533 0 COUT
port 8 nsew signal output
rlabel metal1 0 648 4704 696 0 VDD
port 9 nsew power bidirectional
rlabel metal1 0 -24 4704 24 0 VSS
port 10 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4704 672
string written_by scripts/cmp42.tcl
<< end >>
