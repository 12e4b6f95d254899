magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1720 1852
rect -1298 -999 1758 1842
rect -1260 -1308 1720 -999
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 0 460 261
<< scnmos >>
rect 79 47 109 177
rect 167 47 197 177
rect 312 47 342 177
<< scpmoshvt >>
rect 79 297 109 497
rect 159 297 189 497
rect 274 297 304 497
<< ndiff >>
rect 27 161 79 177
rect 27 127 35 161
rect 69 127 79 161
rect 27 93 79 127
rect 27 59 35 93
rect 69 59 79 93
rect 27 47 79 59
rect 109 161 167 177
rect 109 127 123 161
rect 157 127 167 161
rect 109 93 167 127
rect 109 59 123 93
rect 157 59 167 93
rect 109 47 167 59
rect 197 161 312 177
rect 197 127 268 161
rect 302 127 312 161
rect 197 93 312 127
rect 197 59 268 93
rect 302 59 312 93
rect 197 47 312 59
rect 342 161 398 177
rect 342 127 356 161
rect 390 127 398 161
rect 342 93 398 127
rect 342 59 356 93
rect 390 59 398 93
rect 342 47 398 59
<< pdiff >>
rect 27 479 79 497
rect 27 445 35 479
rect 69 445 79 479
rect 27 411 79 445
rect 27 377 35 411
rect 69 377 79 411
rect 27 343 79 377
rect 27 309 35 343
rect 69 309 79 343
rect 27 297 79 309
rect 109 297 159 497
rect 189 297 274 497
rect 304 411 356 497
rect 304 377 314 411
rect 348 377 356 411
rect 304 343 356 377
rect 304 309 314 343
rect 348 309 356 343
rect 304 297 356 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 123 127 157 161
rect 123 59 157 93
rect 268 127 302 161
rect 268 59 302 93
rect 356 127 390 161
rect 356 59 390 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 314 377 348 411
rect 314 309 348 343
<< poly >>
rect 79 497 109 523
rect 159 497 189 523
rect 274 497 304 523
rect 79 265 109 297
rect 23 249 109 265
rect 23 215 33 249
rect 67 215 109 249
rect 23 199 109 215
rect 159 265 189 297
rect 274 265 304 297
rect 159 249 224 265
rect 159 215 180 249
rect 214 215 224 249
rect 159 199 224 215
rect 274 249 408 265
rect 274 215 364 249
rect 398 215 408 249
rect 274 199 408 215
rect 79 177 109 199
rect 167 177 197 199
rect 312 177 342 199
rect 79 21 109 47
rect 167 21 197 47
rect 312 21 342 47
<< polycont >>
rect 33 215 67 249
rect 180 215 214 249
rect 364 215 398 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 35 479 69 527
rect 35 411 69 445
rect 35 343 69 377
rect 314 411 348 427
rect 314 343 348 377
rect 35 293 69 309
rect 268 309 314 321
rect 268 287 348 309
rect 17 215 33 249
rect 67 215 83 249
rect 164 215 180 249
rect 214 215 230 249
rect 35 161 69 177
rect 35 93 69 127
rect 123 161 157 177
rect 123 93 157 127
rect 268 161 302 287
rect 348 215 364 249
rect 398 215 414 249
rect 268 93 302 127
rect 356 161 390 177
rect 356 93 390 127
rect 19 59 35 93
rect 69 59 85 93
rect 252 59 268 93
rect 302 59 318 93
rect 123 17 157 59
rect 356 17 390 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 35 127 69 161
rect 268 127 302 161
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 23 161 314 167
rect 23 127 35 161
rect 69 127 268 161
rect 302 127 314 161
rect 23 121 314 127
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 17 215 83 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 164 215 230 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 348 215 414 249 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 35 93 69 127 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
flabel metal1 0 496 460 592 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel metal1 0 -48 460 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel nwell 20 460 80 520 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell 20 20 80 80 0 FreeSans 160 0 0 0 VNB
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 460 544
string MASKHINTS_NPC 0 195 460 269
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
<< end >>
