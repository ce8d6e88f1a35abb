magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797781011
<< nwell >>
rect -48 336 720 750
<< nmos >>
rect 89 96 115 274
rect 191 96 217 274
rect 293 96 319 274
rect 401 96 427 274
rect 503 96 529 274
<< pmos >>
rect 89 448 115 576
rect 191 448 217 576
rect 293 448 319 576
rect 401 398 427 576
rect 503 398 529 576
<< ndiff >>
rect 21 260 89 274
rect 21 110 35 260
rect 67 110 89 260
rect 21 96 89 110
rect 115 96 191 274
rect 217 210 293 274
rect 217 110 239 210
rect 271 110 293 210
rect 217 96 293 110
rect 319 142 401 274
rect 319 110 341 142
rect 373 110 401 142
rect 319 96 401 110
rect 427 210 503 274
rect 427 178 449 210
rect 481 178 503 210
rect 427 96 503 178
rect 529 142 597 274
rect 529 110 551 142
rect 583 110 597 142
rect 529 96 597 110
<< pdiff >>
rect 21 562 89 576
rect 21 462 35 562
rect 67 462 89 562
rect 21 448 89 462
rect 115 562 191 576
rect 115 462 137 562
rect 169 462 191 562
rect 115 448 191 462
rect 217 562 293 576
rect 217 462 239 562
rect 271 462 293 562
rect 217 448 293 462
rect 319 562 401 576
rect 319 462 341 562
rect 373 462 401 562
rect 319 448 401 462
rect 355 398 401 448
rect 427 398 503 576
rect 529 562 597 576
rect 529 530 551 562
rect 583 530 597 562
rect 529 398 597 530
<< ndiffc >>
rect 35 110 67 260
rect 239 110 271 210
rect 341 110 373 142
rect 449 178 481 210
rect 551 110 583 142
<< pdiffc >>
rect 35 462 67 562
rect 137 462 169 562
rect 239 462 271 562
rect 341 462 373 562
rect 551 530 583 562
<< poly >>
rect 89 576 115 612
rect 191 576 217 612
rect 293 576 319 612
rect 401 576 427 612
rect 503 576 529 612
rect 89 348 115 448
rect 191 366 217 448
rect 293 434 319 448
rect 281 420 341 434
rect 281 388 295 420
rect 327 388 341 420
rect 281 374 341 388
rect 185 352 245 366
rect 89 334 149 348
rect 89 302 103 334
rect 135 302 149 334
rect 185 320 199 352
rect 231 320 245 352
rect 185 306 245 320
rect 89 288 149 302
rect 89 274 115 288
rect 191 274 217 306
rect 293 274 319 374
rect 401 366 427 398
rect 377 352 437 366
rect 377 320 391 352
rect 423 320 437 352
rect 503 348 529 398
rect 377 306 437 320
rect 486 334 546 348
rect 401 274 427 306
rect 486 302 500 334
rect 532 302 546 334
rect 486 288 546 302
rect 503 274 529 288
rect 89 60 115 96
rect 191 60 217 96
rect 293 60 319 96
rect 401 60 427 96
rect 503 60 529 96
<< polycont >>
rect 295 388 327 420
rect 103 302 135 334
rect 199 320 231 352
rect 391 320 423 352
rect 500 302 532 334
<< metal1 >>
rect 0 648 672 696
rect 25 562 77 648
rect 229 562 281 648
rect 25 462 35 562
rect 67 462 77 562
rect 127 462 137 562
rect 169 462 179 562
rect 229 462 239 562
rect 271 462 281 562
rect 341 562 373 572
rect 331 462 341 494
rect 541 562 593 648
rect 541 530 551 562
rect 583 530 593 562
rect 373 462 646 494
rect 127 420 179 462
rect 35 388 295 420
rect 327 388 337 420
rect 507 391 549 462
rect 35 260 67 388
rect 403 352 461 357
rect 103 334 135 344
rect 189 320 199 352
rect 231 320 391 352
rect 423 320 461 352
rect 403 315 461 320
rect 500 334 532 344
rect 103 281 135 302
rect 103 279 165 281
rect 500 279 532 302
rect 103 247 532 279
rect 123 223 165 247
rect 614 210 646 462
rect 35 100 67 110
rect 229 110 239 210
rect 271 110 281 210
rect 439 178 449 210
rect 481 178 646 210
rect 229 24 281 110
rect 331 110 341 142
rect 373 110 383 142
rect 331 92 383 110
rect 541 110 551 142
rect 583 110 593 142
rect 541 92 593 110
rect 331 60 593 92
rect 0 -24 672 24
<< labels >>
rlabel metal1 123 223 165 281 0 A
port 1 nsew signal input
rlabel metal1 403 315 461 357 0 B
port 2 nsew signal input
rlabel metal1 507 391 549 449 0 Y
port 3 nsew signal output
rlabel metal1 0 648 672 696 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -24 672 24 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 672
string written_by scripts/xnor2.tcl
<< end >>
