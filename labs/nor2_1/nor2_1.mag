magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 261
<< scnmos >>
rect 83 47 113 177
rect 167 47 197 177
<< scpmoshvt >>
rect 83 297 113 497
rect 167 297 197 497
<< ndiff >>
rect 27 161 83 177
rect 27 127 35 161
rect 69 127 83 161
rect 27 93 83 127
rect 27 59 35 93
rect 69 59 83 93
rect 27 47 83 59
rect 113 161 167 177
rect 113 127 123 161
rect 157 127 167 161
rect 113 93 167 127
rect 113 59 123 93
rect 157 59 167 93
rect 113 47 167 59
rect 197 161 253 177
rect 197 127 211 161
rect 245 127 253 161
rect 197 93 253 127
rect 197 59 211 93
rect 245 59 253 93
rect 197 47 253 59
<< pdiff >>
rect 27 479 83 497
rect 27 445 35 479
rect 69 445 83 479
rect 27 411 83 445
rect 27 377 35 411
rect 69 377 83 411
rect 27 343 83 377
rect 27 309 35 343
rect 69 309 83 343
rect 27 297 83 309
rect 113 297 167 497
rect 197 411 253 497
rect 197 377 211 411
rect 245 377 253 411
rect 197 343 253 377
rect 197 309 211 343
rect 245 309 253 343
rect 197 297 253 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 123 127 157 161
rect 123 59 157 93
rect 211 127 245 161
rect 211 59 245 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 211 377 245 411
rect 211 309 245 343
<< poly >>
rect 83 497 113 523
rect 167 497 197 523
rect 83 265 113 297
rect 23 249 113 265
rect 23 215 33 249
rect 67 215 113 249
rect 23 199 113 215
rect 83 177 113 199
rect 167 265 197 297
rect 167 249 261 265
rect 167 215 211 249
rect 245 215 261 249
rect 167 199 261 215
rect 167 177 197 199
rect 83 21 113 47
rect 167 21 197 47
<< polycont >>
rect 33 215 67 249
rect 211 215 245 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 35 479 69 527
rect 35 411 69 445
rect 35 343 69 377
rect 195 377 211 411
rect 245 377 261 411
rect 195 343 261 377
rect 195 321 211 343
rect 35 293 69 309
rect 123 309 211 321
rect 245 309 261 343
rect 123 287 261 309
rect 17 215 33 249
rect 67 215 83 249
rect 35 161 69 177
rect 35 93 69 127
rect 123 161 157 287
rect 195 215 211 249
rect 245 215 261 249
rect 123 93 157 127
rect 211 161 245 177
rect 211 93 245 127
rect 107 59 123 93
rect 157 59 173 93
rect 35 17 69 59
rect 211 17 245 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 17 215 83 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 195 215 261 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 195 287 261 411 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 0 496 368 592 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
flabel metal1 0 -48 368 48 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel nwell 20 460 80 520 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 20 20 80 80 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NPC 0 195 368 269
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
<< end >>
