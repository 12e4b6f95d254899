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
rect 80 47 110 177
rect 170 47 200 177
rect 264 47 294 177
<< scpmoshvt >>
rect 80 297 110 497
rect 170 297 200 497
rect 264 297 294 497
<< ndiff >>
rect 27 161 80 177
rect 27 127 35 161
rect 69 127 80 161
rect 27 93 80 127
rect 27 59 35 93
rect 69 59 80 93
rect 27 47 80 59
rect 110 47 170 177
rect 200 157 264 177
rect 200 123 211 157
rect 245 123 264 157
rect 200 89 264 123
rect 200 55 211 89
rect 245 55 264 89
rect 200 47 264 55
rect 294 157 413 177
rect 294 123 367 157
rect 401 123 413 157
rect 294 89 413 123
rect 294 55 367 89
rect 401 55 413 89
rect 294 47 413 55
<< pdiff >>
rect 27 421 80 497
rect 27 387 35 421
rect 69 387 80 421
rect 27 353 80 387
rect 27 319 35 353
rect 69 319 80 353
rect 27 297 80 319
rect 110 489 170 497
rect 110 455 123 489
rect 157 455 170 489
rect 110 421 170 455
rect 110 387 123 421
rect 157 387 170 421
rect 110 297 170 387
rect 200 421 264 497
rect 200 387 211 421
rect 245 387 264 421
rect 200 353 264 387
rect 200 319 211 353
rect 245 319 264 353
rect 200 297 264 319
rect 294 411 351 497
rect 294 377 305 411
rect 339 377 351 411
rect 294 343 351 377
rect 294 309 305 343
rect 339 309 351 343
rect 294 297 351 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 211 123 245 157
rect 211 55 245 89
rect 367 123 401 157
rect 367 55 401 89
<< pdiffc >>
rect 35 387 69 421
rect 35 319 69 353
rect 123 455 157 489
rect 123 387 157 421
rect 211 387 245 421
rect 211 319 245 353
rect 305 377 339 411
rect 305 309 339 343
<< poly >>
rect 80 497 110 523
rect 170 497 200 523
rect 264 497 294 523
rect 80 265 110 297
rect 170 265 200 297
rect 264 265 294 297
rect 21 249 110 265
rect 21 215 31 249
rect 65 215 110 249
rect 21 199 110 215
rect 160 249 214 265
rect 160 215 170 249
rect 204 215 214 249
rect 160 199 214 215
rect 264 249 427 265
rect 264 215 383 249
rect 417 215 427 249
rect 264 199 427 215
rect 80 177 110 199
rect 170 177 200 199
rect 264 177 294 199
rect 80 21 110 47
rect 170 21 200 47
rect 264 21 294 47
<< polycont >>
rect 31 215 65 249
rect 170 215 204 249
rect 383 215 417 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 123 489 157 527
rect 35 421 69 437
rect 123 421 157 455
rect 211 421 245 437
rect 107 387 123 421
rect 157 387 173 421
rect 35 353 69 387
rect 211 353 245 387
rect 69 319 211 337
rect 305 411 339 427
rect 305 343 339 377
rect 35 303 245 319
rect 295 309 305 320
rect 295 293 339 309
rect 31 249 65 265
rect 170 249 204 265
rect 121 215 170 249
rect 31 199 65 215
rect 170 199 204 215
rect 19 127 35 161
rect 69 127 85 161
rect 295 157 329 293
rect 367 215 383 249
rect 417 215 433 249
rect 35 93 69 127
rect 195 123 211 157
rect 245 123 329 157
rect 367 157 401 173
rect 211 89 245 123
rect 367 89 401 123
rect 35 17 69 59
rect 195 55 211 89
rect 245 55 261 89
rect 367 17 401 55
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
flabel locali 31 199 65 265 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali 121 215 204 249 0 FreeSans 160 0 0 0 A2
port 2 nsew signal input
flabel locali 367 215 433 249 0 FreeSans 160 0 0 0 B1
port 3 nsew signal input
flabel locali 295 123 329 320 0 FreeSans 160 0 0 0 Y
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
