magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 0 552 261
<< scnmos >>
rect 79 47 109 177
rect 163 47 193 177
rect 274 47 304 177
rect 378 47 408 177
<< scpmoshvt >>
rect 79 297 109 497
rect 163 297 193 497
rect 274 297 304 497
rect 378 297 408 497
<< ndiff >>
rect 27 161 79 177
rect 27 127 35 161
rect 69 127 79 161
rect 27 93 79 127
rect 27 59 35 93
rect 69 59 79 93
rect 27 47 79 59
rect 109 47 163 177
rect 193 161 274 177
rect 193 127 203 161
rect 237 127 274 161
rect 193 93 274 127
rect 193 59 203 93
rect 237 59 274 93
rect 193 47 274 59
rect 304 47 378 177
rect 408 161 486 177
rect 408 127 444 161
rect 478 127 486 161
rect 408 93 486 127
rect 408 59 444 93
rect 478 59 486 93
rect 408 47 486 59
<< pdiff >>
rect 27 411 79 497
rect 27 377 35 411
rect 69 377 79 411
rect 27 343 79 377
rect 27 309 35 343
rect 69 309 79 343
rect 27 297 79 309
rect 109 485 163 497
rect 109 451 119 485
rect 153 451 163 485
rect 109 417 163 451
rect 109 383 119 417
rect 153 383 163 417
rect 109 297 163 383
rect 193 485 274 497
rect 193 451 207 485
rect 241 451 274 485
rect 193 411 274 451
rect 193 377 207 411
rect 241 377 274 411
rect 193 343 274 377
rect 193 309 207 343
rect 241 309 274 343
rect 193 297 274 309
rect 304 411 378 497
rect 304 377 314 411
rect 348 377 378 411
rect 304 343 378 377
rect 304 309 314 343
rect 348 309 378 343
rect 304 297 378 309
rect 408 485 460 497
rect 408 451 418 485
rect 452 451 460 485
rect 408 417 460 451
rect 408 383 418 417
rect 452 383 460 417
rect 408 297 460 383
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 203 127 237 161
rect 203 59 237 93
rect 444 127 478 161
rect 444 59 478 93
<< pdiffc >>
rect 35 377 69 411
rect 35 309 69 343
rect 119 451 153 485
rect 119 383 153 417
rect 207 451 241 485
rect 207 377 241 411
rect 207 309 241 343
rect 314 377 348 411
rect 314 309 348 343
rect 418 451 452 485
rect 418 383 452 417
<< poly >>
rect 79 497 109 523
rect 163 497 193 523
rect 274 497 304 523
rect 378 497 408 523
rect 79 265 109 297
rect 23 249 109 265
rect 23 215 33 249
rect 67 215 109 249
rect 23 199 109 215
rect 79 177 109 199
rect 163 265 193 297
rect 274 265 304 297
rect 378 265 408 297
rect 163 249 224 265
rect 163 215 180 249
rect 214 215 224 249
rect 163 199 224 215
rect 274 249 328 265
rect 274 215 284 249
rect 318 215 328 249
rect 274 199 328 215
rect 378 249 504 265
rect 378 215 460 249
rect 494 215 504 249
rect 378 199 504 215
rect 163 177 193 199
rect 274 177 304 199
rect 378 177 408 199
rect 79 21 109 47
rect 163 21 193 47
rect 274 21 304 47
rect 378 21 408 47
<< polycont >>
rect 33 215 67 249
rect 180 215 214 249
rect 284 215 318 249
rect 460 215 494 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 119 485 153 527
rect 191 451 207 485
rect 241 451 418 485
rect 452 451 468 485
rect 35 411 69 427
rect 35 343 69 377
rect 119 417 153 451
rect 119 367 153 383
rect 207 411 241 451
rect 418 417 452 451
rect 298 377 314 411
rect 348 377 364 411
rect 207 343 241 377
rect 69 309 207 321
rect 35 287 241 309
rect 314 343 348 377
rect 418 367 452 383
rect 348 309 406 321
rect 314 287 406 309
rect 17 215 33 249
rect 67 215 83 249
rect 164 215 180 249
rect 214 215 230 249
rect 268 215 284 249
rect 318 215 334 249
rect 35 161 69 177
rect 35 93 69 127
rect 203 161 237 177
rect 203 93 237 127
rect 372 93 406 287
rect 444 215 460 249
rect 494 215 510 249
rect 187 59 203 93
rect 237 59 406 93
rect 444 161 478 177
rect 444 93 478 127
rect 35 17 69 59
rect 444 17 478 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
flabel locali 164 215 230 249 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali 17 215 83 249 0 FreeSans 160 0 0 0 A2
port 2 nsew signal input
flabel locali 268 215 334 249 0 FreeSans 160 0 0 0 B1
port 3 nsew signal input
flabel locali 444 215 510 249 0 FreeSans 160 0 0 0 B2
port 4 nsew signal input
flabel locali 203 59 237 177 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel metal1 0 496 552 592 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel metal1 0 -48 552 48 0 FreeSans 160 0 0 0 VGND
port 7 nsew ground bidirectional
flabel nwell 20 460 80 520 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell 20 20 80 80 0 FreeSans 160 0 0 0 VNB
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 552 544
string MASKHINTS_NPC 0 195 552 269
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
<< end >>
