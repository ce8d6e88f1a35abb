magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797715299
<< nwell >>
rect -48 336 720 750
<< nmos >>
rect 89 96 115 224
rect 191 96 217 224
rect 293 96 319 224
rect 401 96 427 274
rect 503 96 529 274
<< pmos >>
rect 89 398 115 576
rect 191 398 217 576
rect 293 398 319 576
rect 401 398 427 576
rect 503 398 529 576
<< ndiff >>
rect 355 224 401 274
rect 21 210 89 224
rect 21 110 35 210
rect 67 110 89 210
rect 21 96 89 110
rect 115 210 191 224
rect 115 110 137 210
rect 169 110 191 210
rect 115 96 191 110
rect 217 210 293 224
rect 217 110 239 210
rect 271 110 293 210
rect 217 96 293 110
rect 319 210 401 224
rect 319 110 341 210
rect 373 110 401 210
rect 319 96 401 110
rect 427 96 503 274
rect 529 142 597 274
rect 529 110 551 142
rect 583 110 597 142
rect 529 96 597 110
<< pdiff >>
rect 21 562 89 576
rect 21 412 35 562
rect 67 412 89 562
rect 21 398 89 412
rect 115 398 191 576
rect 217 561 293 576
rect 217 461 239 561
rect 271 461 293 561
rect 217 398 293 461
rect 319 561 401 576
rect 319 529 341 561
rect 373 529 401 561
rect 319 398 401 529
rect 427 493 503 576
rect 427 461 449 493
rect 481 461 503 493
rect 427 398 503 461
rect 529 561 597 576
rect 529 529 551 561
rect 583 529 597 561
rect 529 398 597 529
<< ndiffc >>
rect 35 110 67 210
rect 137 110 169 210
rect 239 110 271 210
rect 341 110 373 210
rect 551 110 583 142
<< pdiffc >>
rect 35 412 67 562
rect 239 461 271 561
rect 341 529 373 561
rect 449 461 481 493
rect 551 529 583 561
<< poly >>
rect 89 576 115 612
rect 191 576 217 612
rect 293 576 319 612
rect 401 576 427 612
rect 503 576 529 612
rect 89 384 115 398
rect 89 370 149 384
rect 89 338 103 370
rect 135 338 149 370
rect 191 366 217 398
rect 89 324 149 338
rect 185 352 245 366
rect 89 224 115 324
rect 185 320 199 352
rect 231 320 245 352
rect 185 306 245 320
rect 191 224 217 306
rect 293 298 319 398
rect 401 366 427 398
rect 503 384 529 398
rect 486 370 546 384
rect 377 352 437 366
rect 377 320 391 352
rect 423 320 437 352
rect 486 338 500 370
rect 532 338 546 370
rect 486 324 546 338
rect 377 306 437 320
rect 281 284 341 298
rect 281 252 295 284
rect 327 252 341 284
rect 401 274 427 306
rect 503 274 529 324
rect 281 238 341 252
rect 293 224 319 238
rect 89 60 115 96
rect 191 60 217 96
rect 293 60 319 96
rect 401 60 427 96
rect 503 60 529 96
<< polycont >>
rect 103 338 135 370
rect 199 320 231 352
rect 391 320 423 352
rect 500 338 532 370
rect 295 252 327 284
<< metal1 >>
rect 0 648 672 696
rect 35 562 67 572
rect 229 561 281 648
rect 229 461 239 561
rect 271 461 281 561
rect 331 580 593 612
rect 331 561 383 580
rect 331 529 341 561
rect 373 529 383 561
rect 541 561 593 580
rect 541 529 551 561
rect 583 529 593 561
rect 439 461 449 493
rect 481 461 646 493
rect 123 425 165 449
rect 35 284 67 412
rect 103 393 532 425
rect 103 391 165 393
rect 103 370 135 391
rect 500 370 532 393
rect 403 352 461 357
rect 103 328 135 338
rect 189 320 199 352
rect 231 320 391 352
rect 423 320 461 352
rect 500 328 532 338
rect 403 315 461 320
rect 35 252 295 284
rect 327 252 337 284
rect 127 210 179 252
rect 507 210 549 281
rect 614 210 646 461
rect 25 110 35 210
rect 67 110 77 210
rect 127 110 137 210
rect 169 110 179 210
rect 229 110 239 210
rect 271 110 281 210
rect 331 178 341 210
rect 25 24 77 110
rect 229 24 281 110
rect 373 178 646 210
rect 341 100 373 110
rect 541 110 551 142
rect 583 110 593 142
rect 541 24 593 110
rect 0 -24 672 24
<< labels >>
rlabel metal1 123 391 165 449 0 A
port 1 nsew signal input
rlabel metal1 403 315 461 357 0 B
port 2 nsew signal input
rlabel metal1 507 223 549 281 0 Y
port 3 nsew signal output
rlabel metal1 0 648 672 696 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -24 672 24 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 672
string written_by scripts/xor2.tcl
<< end >>
