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
rect 303 47 333 177
<< scpmoshvt >>
rect 79 297 109 497
rect 167 297 197 497
rect 303 297 333 497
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
rect 197 161 303 177
rect 197 127 211 161
rect 245 127 303 161
rect 197 93 303 127
rect 197 59 211 93
rect 245 59 303 93
rect 197 47 303 59
rect 333 161 385 177
rect 333 127 343 161
rect 377 127 385 161
rect 333 93 385 127
rect 333 59 343 93
rect 377 59 385 93
rect 333 47 385 59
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
rect 197 297 303 497
rect 333 411 385 497
rect 333 377 343 411
rect 377 377 385 411
rect 333 343 385 377
rect 333 309 343 343
rect 377 309 385 343
rect 333 297 385 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 123 127 157 161
rect 123 59 157 93
rect 211 127 245 161
rect 211 59 245 93
rect 343 127 377 161
rect 343 59 377 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 343 377 377 411
rect 343 309 377 343
<< poly >>
rect 79 497 109 523
rect 167 497 197 523
rect 303 497 333 523
rect 79 265 109 297
rect 23 249 109 265
rect 23 215 33 249
rect 67 215 109 249
rect 23 199 109 215
rect 79 177 109 199
rect 167 265 197 297
rect 303 265 333 297
rect 167 249 253 265
rect 167 215 209 249
rect 243 215 253 249
rect 167 199 253 215
rect 303 249 357 265
rect 303 215 313 249
rect 347 215 357 249
rect 303 199 357 215
rect 167 177 197 199
rect 303 177 333 199
rect 79 21 109 47
rect 167 21 197 47
rect 303 21 333 47
<< polycont >>
rect 33 215 67 249
rect 209 215 243 249
rect 313 215 347 249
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
rect 343 411 377 427
rect 343 343 377 377
rect 35 293 69 309
rect 121 309 343 321
rect 377 309 435 321
rect 121 287 435 309
rect 17 215 33 249
rect 67 215 83 249
rect 121 177 155 287
rect 193 215 209 249
rect 243 215 259 249
rect 297 215 313 249
rect 347 215 363 249
rect 401 177 435 287
rect 35 161 69 177
rect 35 93 69 127
rect 107 161 173 177
rect 107 127 123 161
rect 157 127 173 161
rect 107 93 173 127
rect 107 59 123 93
rect 157 59 173 93
rect 211 161 245 177
rect 211 93 245 127
rect 327 161 435 177
rect 327 127 343 161
rect 377 127 435 161
rect 327 93 435 127
rect 327 59 343 93
rect 377 59 435 93
rect 35 17 69 59
rect 211 17 245 59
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
flabel locali 17 215 83 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 193 215 259 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 297 215 363 249 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 123 59 157 177 0 FreeSans 160 0 0 0 Y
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
