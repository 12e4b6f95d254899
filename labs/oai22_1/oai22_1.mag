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
rect 89 47 119 177
rect 193 47 223 177
rect 297 47 327 177
rect 401 47 431 177
<< scpmoshvt >>
rect 89 297 119 497
rect 193 297 223 497
rect 297 297 327 497
rect 401 297 431 497
<< ndiff >>
rect 27 161 89 177
rect 27 127 35 161
rect 69 127 89 161
rect 27 93 89 127
rect 27 59 35 93
rect 69 59 89 93
rect 27 47 89 59
rect 119 161 193 177
rect 119 127 139 161
rect 173 127 193 161
rect 119 93 193 127
rect 119 59 139 93
rect 173 59 193 93
rect 119 47 193 59
rect 223 161 297 177
rect 223 127 243 161
rect 277 127 297 161
rect 223 93 297 127
rect 223 59 243 93
rect 277 59 297 93
rect 223 47 297 59
rect 327 161 401 177
rect 327 127 347 161
rect 381 127 401 161
rect 327 93 401 127
rect 327 59 347 93
rect 381 59 401 93
rect 327 47 401 59
rect 431 161 493 177
rect 431 127 451 161
rect 485 127 493 161
rect 431 93 493 127
rect 431 59 451 93
rect 485 59 493 93
rect 431 47 493 59
<< pdiff >>
rect 27 479 89 497
rect 27 445 35 479
rect 69 445 89 479
rect 27 411 89 445
rect 27 377 35 411
rect 69 377 89 411
rect 27 343 89 377
rect 27 309 35 343
rect 69 309 89 343
rect 27 297 89 309
rect 119 297 193 497
rect 223 479 297 497
rect 223 445 243 479
rect 277 445 297 479
rect 223 411 297 445
rect 223 377 243 411
rect 277 377 297 411
rect 223 343 297 377
rect 223 309 243 343
rect 277 309 297 343
rect 223 297 297 309
rect 327 297 401 497
rect 431 479 493 497
rect 431 445 451 479
rect 485 445 493 479
rect 431 411 493 445
rect 431 377 451 411
rect 485 377 493 411
rect 431 343 493 377
rect 431 309 451 343
rect 485 309 493 343
rect 431 297 493 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 139 127 173 161
rect 139 59 173 93
rect 243 127 277 161
rect 243 59 277 93
rect 347 127 381 161
rect 347 59 381 93
rect 451 127 485 161
rect 451 59 485 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 243 445 277 479
rect 243 377 277 411
rect 243 309 277 343
rect 451 445 485 479
rect 451 377 485 411
rect 451 309 485 343
<< poly >>
rect 89 497 119 523
rect 193 497 223 523
rect 297 497 327 523
rect 401 497 431 523
rect 89 265 119 297
rect 45 249 119 265
rect 45 215 55 249
rect 89 215 119 249
rect 45 199 119 215
rect 89 177 119 199
rect 193 265 223 297
rect 297 265 327 297
rect 401 265 431 297
rect 193 249 247 265
rect 193 215 203 249
rect 237 215 247 249
rect 193 199 247 215
rect 297 249 351 265
rect 297 215 307 249
rect 341 215 351 249
rect 297 199 351 215
rect 401 249 455 265
rect 401 215 411 249
rect 445 215 455 249
rect 401 199 455 215
rect 193 177 223 199
rect 297 177 327 199
rect 401 177 431 199
rect 89 21 119 47
rect 193 21 223 47
rect 297 21 327 47
rect 401 21 431 47
<< polycont >>
rect 55 215 89 249
rect 203 215 237 249
rect 307 215 341 249
rect 411 215 445 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 19 479 85 527
rect 435 479 501 527
rect 19 445 35 479
rect 69 445 85 479
rect 19 411 85 445
rect 19 377 35 411
rect 69 377 85 411
rect 19 343 85 377
rect 227 445 243 479
rect 277 445 293 479
rect 227 411 293 445
rect 227 377 243 411
rect 277 377 293 411
rect 227 343 293 377
rect 19 309 35 343
rect 69 309 85 343
rect 129 309 243 343
rect 277 309 293 343
rect 435 445 451 479
rect 485 445 501 479
rect 435 411 501 445
rect 435 377 451 411
rect 485 377 501 411
rect 435 343 501 377
rect 435 309 451 343
rect 485 309 501 343
rect 39 249 89 265
rect 39 215 55 249
rect 39 199 89 215
rect 129 161 163 309
rect 203 249 237 265
rect 203 199 237 215
rect 307 249 341 265
rect 307 199 341 215
rect 411 249 445 265
rect 411 199 445 215
rect 19 59 35 161
rect 69 59 85 161
rect 123 127 139 161
rect 173 127 189 161
rect 123 93 189 127
rect 123 59 139 93
rect 173 59 189 93
rect 227 59 243 161
rect 277 59 293 161
rect 331 127 347 161
rect 381 127 397 161
rect 331 93 397 127
rect 331 59 347 93
rect 381 59 397 93
rect 435 59 451 161
rect 485 59 501 161
rect 347 17 381 59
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
rect 35 93 69 127
rect 243 93 277 127
rect 451 93 485 127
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
rect 23 127 497 133
rect 23 93 35 127
rect 69 93 243 127
rect 277 93 451 127
rect 485 93 497 127
rect 23 87 497 93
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
flabel locali 39 199 89 265 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali 203 199 237 265 0 FreeSans 160 0 0 0 A2
port 2 nsew signal input
flabel locali 411 199 445 265 0 FreeSans 160 0 0 0 B1
port 3 nsew signal input
flabel locali 307 199 341 265 0 FreeSans 160 0 0 0 B2
port 4 nsew signal input
flabel locali 129 161 163 309 0 FreeSans 160 0 0 0 Y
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
