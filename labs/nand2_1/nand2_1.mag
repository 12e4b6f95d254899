magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1536 1852
rect -1298 -999 1574 1842
rect -1260 -1308 1536 -999
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 261
<< scnmos >>
rect 80 47 110 177
rect 166 47 196 177
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
<< ndiff >>
rect 27 161 80 177
rect 27 127 35 161
rect 69 127 80 161
rect 27 93 80 127
rect 27 59 35 93
rect 69 59 80 93
rect 27 47 80 59
rect 110 47 166 177
rect 196 161 249 177
rect 196 127 207 161
rect 241 127 249 161
rect 196 93 249 127
rect 196 59 207 93
rect 241 59 249 93
rect 196 47 249 59
<< pdiff >>
rect 27 479 80 497
rect 27 445 35 479
rect 69 445 80 479
rect 27 411 80 445
rect 27 377 35 411
rect 69 377 80 411
rect 27 343 80 377
rect 27 309 35 343
rect 69 309 80 343
rect 27 297 80 309
rect 110 411 166 497
rect 110 377 121 411
rect 155 377 166 411
rect 110 343 166 377
rect 110 309 121 343
rect 155 309 166 343
rect 110 297 166 309
rect 196 421 249 497
rect 196 387 207 421
rect 241 387 249 421
rect 196 353 249 387
rect 196 319 207 353
rect 241 319 249 353
rect 196 297 249 319
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 207 127 241 161
rect 207 59 241 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 121 377 155 411
rect 121 309 155 343
rect 207 387 241 421
rect 207 319 241 353
<< poly >>
rect 80 497 110 523
rect 166 497 196 523
rect 80 265 110 297
rect 23 249 110 265
rect 23 215 33 249
rect 67 215 110 249
rect 23 199 110 215
rect 80 177 110 199
rect 166 265 196 297
rect 166 249 244 265
rect 166 215 200 249
rect 234 215 244 249
rect 166 199 244 215
rect 166 177 196 199
rect 80 21 110 47
rect 166 21 196 47
<< polycont >>
rect 33 215 67 249
rect 200 215 234 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 35 479 69 527
rect 35 411 69 445
rect 35 343 69 377
rect 35 293 69 309
rect 121 411 157 427
rect 155 377 157 411
rect 121 343 157 377
rect 155 309 157 343
rect 121 293 157 309
rect 207 421 241 527
rect 207 353 241 387
rect 207 303 241 319
rect 17 215 33 249
rect 67 215 83 249
rect 19 127 35 161
rect 69 127 85 161
rect 19 93 85 127
rect 123 127 157 293
rect 200 249 234 265
rect 200 199 234 215
rect 191 127 207 161
rect 241 127 257 161
rect 123 93 257 127
rect 19 59 35 93
rect 69 59 85 93
rect 191 59 207 93
rect 241 59 257 93
rect 19 17 85 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali 200 199 234 265 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 17 215 83 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 123 93 157 293 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 0 496 276 592 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel nwell 20 460 80 520 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 20 20 80 80 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 276 544
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
<< end >>
