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
rect 199 47 229 177
rect 303 47 333 177
<< scpmoshvt >>
rect 79 297 109 497
rect 199 297 229 497
rect 303 297 333 497
<< ndiff >>
rect 27 161 79 177
rect 27 127 35 161
rect 69 127 79 161
rect 27 93 79 127
rect 27 59 35 93
rect 69 59 79 93
rect 27 47 79 59
rect 109 47 199 177
rect 229 47 303 177
rect 333 161 385 177
rect 333 127 343 161
rect 377 127 385 161
rect 333 93 385 127
rect 333 59 343 93
rect 377 59 385 93
rect 333 47 385 59
<< pdiff >>
rect 27 411 79 497
rect 27 377 35 411
rect 69 377 79 411
rect 27 343 79 377
rect 27 309 35 343
rect 69 309 79 343
rect 27 297 79 309
rect 109 485 199 497
rect 109 451 119 485
rect 153 451 199 485
rect 109 417 199 451
rect 109 383 119 417
rect 153 383 199 417
rect 109 297 199 383
rect 229 411 303 497
rect 229 377 239 411
rect 273 377 303 411
rect 229 343 303 377
rect 229 309 239 343
rect 273 309 303 343
rect 229 297 303 309
rect 333 479 385 497
rect 333 445 343 479
rect 377 445 385 479
rect 333 411 385 445
rect 333 377 343 411
rect 377 377 385 411
rect 333 343 385 377
rect 333 309 343 343
rect 377 309 385 343
rect 333 297 385 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 343 127 377 161
rect 343 59 377 93
<< pdiffc >>
rect 35 377 69 411
rect 35 309 69 343
rect 119 451 153 485
rect 119 383 153 417
rect 239 377 273 411
rect 239 309 273 343
rect 343 445 377 479
rect 343 377 377 411
rect 343 309 377 343
<< poly >>
rect 79 497 109 523
rect 199 497 229 523
rect 303 497 333 523
rect 79 265 109 297
rect 199 265 229 297
rect 303 265 333 297
rect 79 249 149 265
rect 79 215 105 249
rect 139 215 149 249
rect 79 199 149 215
rect 199 249 253 265
rect 199 215 209 249
rect 243 215 253 249
rect 199 199 253 215
rect 303 249 357 265
rect 303 215 313 249
rect 347 215 357 249
rect 303 199 357 215
rect 79 177 109 199
rect 199 177 229 199
rect 303 177 333 199
rect 79 21 109 47
rect 199 21 229 47
rect 303 21 333 47
<< polycont >>
rect 105 215 139 249
rect 209 215 243 249
rect 313 215 347 249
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
rect 343 479 377 527
rect 119 367 153 383
rect 239 411 273 427
rect 17 309 35 321
rect 239 343 273 377
rect 69 309 239 321
rect 17 287 273 309
rect 343 411 377 445
rect 343 343 377 377
rect 343 293 377 309
rect 17 177 51 287
rect 89 215 105 249
rect 139 215 155 249
rect 193 215 209 249
rect 243 215 259 249
rect 297 215 313 249
rect 347 215 363 249
rect 17 161 85 177
rect 17 127 35 161
rect 69 127 85 161
rect 17 93 85 127
rect 17 59 35 93
rect 69 59 85 93
rect 343 161 377 177
rect 343 93 377 127
rect 343 17 377 59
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
flabel locali 89 215 155 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 193 215 259 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 297 215 363 249 0 FreeSans 160 0 0 0 C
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
