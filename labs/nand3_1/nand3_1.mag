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
rect 217 47 247 177
rect 321 47 351 177
<< scpmoshvt >>
rect 79 297 109 497
rect 217 297 247 497
rect 321 297 351 497
<< ndiff >>
rect 27 161 79 177
rect 27 127 35 161
rect 69 127 79 161
rect 27 93 79 127
rect 27 59 35 93
rect 69 59 79 93
rect 27 47 79 59
rect 109 47 217 177
rect 247 47 321 177
rect 351 161 403 177
rect 351 127 361 161
rect 395 127 403 161
rect 351 93 403 127
rect 351 59 361 93
rect 395 59 403 93
rect 351 47 403 59
<< pdiff >>
rect 27 411 79 497
rect 27 377 35 411
rect 69 377 79 411
rect 27 343 79 377
rect 27 309 35 343
rect 69 309 79 343
rect 27 297 79 309
rect 109 485 217 497
rect 109 451 119 485
rect 153 451 217 485
rect 109 417 217 451
rect 109 383 119 417
rect 153 383 217 417
rect 109 297 217 383
rect 247 411 321 497
rect 247 377 257 411
rect 291 377 321 411
rect 247 343 321 377
rect 247 309 257 343
rect 291 309 321 343
rect 247 297 321 309
rect 351 479 403 497
rect 351 445 361 479
rect 395 445 403 479
rect 351 411 403 445
rect 351 377 361 411
rect 395 377 403 411
rect 351 343 403 377
rect 351 309 361 343
rect 395 309 403 343
rect 351 297 403 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 361 127 395 161
rect 361 59 395 93
<< pdiffc >>
rect 35 377 69 411
rect 35 309 69 343
rect 119 451 153 485
rect 119 383 153 417
rect 257 377 291 411
rect 257 309 291 343
rect 361 445 395 479
rect 361 377 395 411
rect 361 309 395 343
<< poly >>
rect 79 497 109 523
rect 217 497 247 523
rect 321 497 351 523
rect 79 265 109 297
rect 217 265 247 297
rect 321 265 351 297
rect 79 249 167 265
rect 79 215 123 249
rect 157 215 167 249
rect 79 199 167 215
rect 217 249 271 265
rect 217 215 227 249
rect 261 215 271 249
rect 217 199 271 215
rect 321 249 375 265
rect 321 215 331 249
rect 365 215 375 249
rect 321 199 375 215
rect 79 177 109 199
rect 217 177 247 199
rect 321 177 351 199
rect 79 21 109 47
rect 217 21 247 47
rect 321 21 351 47
<< polycont >>
rect 123 215 157 249
rect 227 215 261 249
rect 331 215 365 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 119 485 153 527
rect 35 411 69 427
rect 35 343 69 377
rect 119 417 153 451
rect 361 479 395 527
rect 119 367 153 383
rect 257 411 291 427
rect 257 343 291 377
rect 69 309 257 321
rect 35 287 291 309
rect 361 411 395 445
rect 361 343 395 377
rect 361 293 395 309
rect 35 161 69 287
rect 107 215 123 249
rect 157 215 173 249
rect 211 215 227 249
rect 261 215 277 249
rect 315 215 331 249
rect 365 215 381 249
rect 35 93 69 127
rect 361 161 395 177
rect 361 93 395 127
rect 19 59 35 93
rect 69 59 85 93
rect 361 17 395 59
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
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 107 215 173 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 211 215 277 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 315 215 381 249 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 35 59 69 177 0 FreeSans 160 0 0 0 Y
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
