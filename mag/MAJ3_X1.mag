magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797781596
<< nwell >>
rect -48 336 624 750
<< nmos >>
rect 91 96 117 274
rect 193 96 219 274
rect 295 96 321 274
rect 357 96 383 274
rect 459 96 485 274
<< pmos >>
rect 91 398 117 576
rect 193 398 219 576
rect 295 398 321 576
rect 357 398 383 576
rect 459 398 485 576
<< ndiff >>
rect 23 211 91 274
rect 23 179 37 211
rect 69 179 91 211
rect 23 143 91 179
rect 23 111 37 143
rect 69 111 91 143
rect 23 96 91 111
rect 117 211 193 274
rect 117 179 139 211
rect 171 179 193 211
rect 117 143 193 179
rect 117 111 139 143
rect 171 111 193 143
rect 117 96 193 111
rect 219 143 295 274
rect 219 111 241 143
rect 273 111 295 143
rect 219 96 295 111
rect 321 96 357 274
rect 383 211 459 274
rect 383 179 405 211
rect 437 179 459 211
rect 383 96 459 179
rect 485 211 553 274
rect 485 179 507 211
rect 539 179 553 211
rect 485 143 553 179
rect 485 111 507 143
rect 539 111 553 143
rect 485 96 553 111
<< pdiff >>
rect 23 522 91 576
rect 23 490 37 522
rect 69 490 91 522
rect 23 444 91 490
rect 23 412 37 444
rect 69 412 91 444
rect 23 398 91 412
rect 117 522 193 576
rect 117 490 139 522
rect 171 490 193 522
rect 117 444 193 490
rect 117 412 139 444
rect 171 412 193 444
rect 117 398 193 412
rect 219 522 295 576
rect 219 490 241 522
rect 273 490 295 522
rect 219 398 295 490
rect 321 398 357 576
rect 383 444 459 576
rect 383 412 405 444
rect 437 412 459 444
rect 383 398 459 412
rect 485 522 553 576
rect 485 490 507 522
rect 539 490 553 522
rect 485 444 553 490
rect 485 412 507 444
rect 539 412 553 444
rect 485 398 553 412
<< ndiffc >>
rect 37 179 69 211
rect 37 111 69 143
rect 139 179 171 211
rect 139 111 171 143
rect 241 111 273 143
rect 405 179 437 211
rect 507 179 539 211
rect 507 111 539 143
<< pdiffc >>
rect 37 490 69 522
rect 37 412 69 444
rect 139 490 171 522
rect 139 412 171 444
rect 241 490 273 522
rect 405 412 437 444
rect 507 490 539 522
rect 507 412 539 444
<< poly >>
rect 91 576 117 612
rect 193 576 219 612
rect 295 576 321 612
rect 357 576 383 612
rect 459 576 485 612
rect 91 361 117 398
rect 193 366 219 398
rect 295 366 321 398
rect 74 347 134 361
rect 74 315 88 347
rect 120 315 134 347
rect 74 301 134 315
rect 193 352 321 366
rect 193 320 224 352
rect 256 320 321 352
rect 193 306 321 320
rect 91 274 117 301
rect 193 274 219 306
rect 295 274 321 306
rect 357 356 383 398
rect 459 366 485 398
rect 357 342 417 356
rect 357 310 371 342
rect 403 310 417 342
rect 357 296 417 310
rect 459 352 558 366
rect 459 320 512 352
rect 544 320 558 352
rect 459 306 558 320
rect 357 274 383 296
rect 459 274 485 306
rect 91 60 117 96
rect 193 60 219 96
rect 295 60 321 96
rect 357 60 383 96
rect 459 60 485 96
<< polycont >>
rect 88 315 120 347
rect 224 320 256 352
rect 371 310 403 342
rect 512 320 544 352
<< metal1 >>
rect 0 648 576 696
rect 37 522 69 648
rect 37 444 69 490
rect 129 522 171 532
rect 129 490 139 522
rect 129 444 171 490
rect 241 522 273 648
rect 507 522 539 532
rect 241 480 273 490
rect 319 490 507 522
rect 319 444 351 490
rect 129 412 139 444
rect 171 412 351 444
rect 403 444 471 454
rect 403 412 405 444
rect 437 412 471 444
rect 37 402 69 412
rect 403 399 471 412
rect 507 444 539 490
rect 507 402 539 412
rect 19 347 130 357
rect 19 315 88 347
rect 120 315 130 347
rect 166 352 272 357
rect 166 320 224 352
rect 256 320 272 352
rect 166 315 272 320
rect 319 342 403 352
rect 98 279 130 315
rect 319 310 371 342
rect 319 300 403 310
rect 319 279 351 300
rect 98 247 351 279
rect 439 221 471 399
rect 507 352 549 365
rect 507 320 512 352
rect 544 320 549 352
rect 507 258 549 320
rect 37 211 69 221
rect 395 211 471 221
rect 37 143 69 179
rect 37 24 69 111
rect 129 179 139 211
rect 171 179 351 211
rect 395 179 405 211
rect 437 179 471 211
rect 507 211 539 221
rect 129 143 171 179
rect 319 143 351 179
rect 507 143 539 179
rect 129 111 139 143
rect 129 101 171 111
rect 231 111 241 143
rect 273 111 283 143
rect 319 111 507 143
rect 231 24 283 111
rect 507 101 539 111
rect 0 -24 576 24
<< labels >>
rlabel metal1 211 315 269 357 0 A
port 1 nsew signal input
rlabel metal1 19 315 77 357 0 B
port 2 nsew signal input
rlabel metal1 507 307 549 365 0 C
port 3 nsew signal input
rlabel metal1 403 399 461 441 0 Y
port 4 nsew signal output
rlabel metal1 0 648 576 696 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -24 576 24 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 672
string written_by scripts/maj3.tcl
<< end >>
