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
rect 274 47 304 177
<< scpmoshvt >>
rect 79 297 109 497
rect 167 297 197 497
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
rect 197 161 274 177
rect 197 127 211 161
rect 245 127 274 161
rect 197 93 274 127
rect 197 59 211 93
rect 245 59 274 93
rect 197 47 274 59
rect 304 161 357 177
rect 304 127 315 161
rect 349 127 357 161
rect 304 93 357 127
rect 304 59 315 93
rect 349 59 357 93
rect 304 47 357 59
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
rect 109 297 167 497
rect 197 411 274 497
rect 197 377 207 411
rect 241 377 274 411
rect 197 343 274 377
rect 197 309 207 343
rect 241 309 274 343
rect 197 297 274 309
rect 304 485 356 497
rect 304 451 314 485
rect 348 451 356 485
rect 304 417 356 451
rect 304 383 314 417
rect 348 383 356 417
rect 304 297 356 383
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 123 127 157 161
rect 123 59 157 93
rect 211 127 245 161
rect 211 59 245 93
rect 315 127 349 161
rect 315 59 349 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 207 377 241 411
rect 207 309 241 343
rect 314 451 348 485
rect 314 383 348 417
<< poly >>
rect 79 497 109 523
rect 167 497 197 523
rect 274 497 304 523
rect 79 265 109 297
rect 23 249 109 265
rect 23 215 33 249
rect 67 215 109 249
rect 23 199 109 215
rect 79 177 109 199
rect 167 265 197 297
rect 274 265 304 297
rect 167 249 224 265
rect 167 215 180 249
rect 214 215 224 249
rect 167 199 224 215
rect 274 249 328 265
rect 274 215 284 249
rect 318 215 328 249
rect 274 199 328 215
rect 167 177 197 199
rect 274 177 304 199
rect 79 21 109 47
rect 167 21 197 47
rect 274 21 304 47
<< polycont >>
rect 33 215 67 249
rect 180 215 214 249
rect 284 215 318 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 35 479 69 527
rect 35 411 69 445
rect 314 485 348 527
rect 35 343 69 377
rect 35 293 69 309
rect 207 411 241 427
rect 207 343 241 377
rect 314 417 348 451
rect 314 367 348 383
rect 241 309 406 321
rect 207 287 406 309
rect 17 215 33 249
rect 67 215 83 249
rect 164 215 180 249
rect 214 215 230 249
rect 268 215 284 249
rect 318 215 334 249
rect 372 177 406 287
rect 35 161 69 177
rect 35 93 69 127
rect 123 161 157 177
rect 123 93 157 127
rect 211 161 245 177
rect 211 93 245 127
rect 299 161 406 177
rect 299 127 315 161
rect 349 127 406 161
rect 299 93 406 127
rect 19 59 35 93
rect 69 59 85 93
rect 195 59 211 93
rect 245 59 261 93
rect 299 59 315 93
rect 349 59 406 93
rect 123 17 157 59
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
rect 211 127 245 161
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
rect 23 161 257 167
rect 23 127 35 161
rect 69 127 211 161
rect 245 127 257 161
rect 23 121 257 127
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 17 215 83 249 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali 164 215 230 249 0 FreeSans 160 0 0 0 A2
port 2 nsew signal input
flabel locali 268 215 334 249 0 FreeSans 160 0 0 0 B1
port 3 nsew signal input
flabel locali 315 59 349 177 0 FreeSans 160 0 0 0 Y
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
