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
rect 110 169 166 177
rect 110 135 121 169
rect 155 135 166 169
rect 110 101 166 135
rect 110 67 121 101
rect 155 67 166 101
rect 110 47 166 67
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
rect 110 297 166 497
rect 196 479 249 497
rect 196 445 207 479
rect 241 445 249 479
rect 196 411 249 445
rect 196 377 207 411
rect 241 377 249 411
rect 196 343 249 377
rect 196 309 207 343
rect 241 309 249 343
rect 196 297 249 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 121 135 155 169
rect 121 67 155 101
rect 207 127 241 161
rect 207 59 241 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 207 445 241 479
rect 207 377 241 411
rect 207 309 241 343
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
rect 166 249 253 265
rect 166 215 209 249
rect 243 215 253 249
rect 166 199 253 215
rect 166 177 196 199
rect 80 21 110 47
rect 166 21 196 47
<< polycont >>
rect 33 215 67 249
rect 209 215 243 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 35 479 69 527
rect 35 411 69 445
rect 35 343 69 377
rect 191 445 207 479
rect 241 445 257 479
rect 191 411 257 445
rect 191 377 207 411
rect 241 377 257 411
rect 191 343 257 377
rect 191 321 207 343
rect 35 293 69 309
rect 121 309 207 321
rect 241 309 257 343
rect 121 287 257 309
rect 17 215 33 249
rect 67 215 83 249
rect 35 161 69 177
rect 35 93 69 127
rect 35 17 69 59
rect 121 169 155 287
rect 193 215 209 249
rect 243 215 259 249
rect 121 101 155 135
rect 121 51 155 67
rect 207 161 241 177
rect 207 93 241 127
rect 207 17 241 59
rect 0 -17 29 17
rect 63 -17 103 17
rect 173 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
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
rect 63 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali 17 215 83 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 193 215 259 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 121 51 155 287 0 FreeSans 160 0 0 0 Y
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
