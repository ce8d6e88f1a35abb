magic
tech ihp-sg13g2
timestamp 1797707834
<< nwell >>
rect -24 168 120 375
<< psubdiff >>
rect 0 8 96 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 96 8
rect 0 -15 96 -8
<< nsubdiff >>
rect 0 344 96 351
rect 0 328 16 344
rect 32 328 64 344
rect 80 328 96 344
rect 0 321 96 328
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
<< nsubdiffcont >>
rect 16 328 32 344
rect 64 328 80 344
<< metal1 >>
rect 0 344 96 348
rect 0 328 16 344
rect 32 328 64 344
rect 80 328 96 344
rect 0 324 96 328
rect 0 8 96 12
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 96 8
rect 0 -12 96 -8
<< labels >>
rlabel metal1 0 324 96 348 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -12 96 12 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 336
<< end >>
