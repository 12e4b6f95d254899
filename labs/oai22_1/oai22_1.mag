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
rect 205 47 235 177
rect 289 47 319 177
rect 413 47 443 177
<< scpmoshvt >>
rect 79 297 109 497
rect 205 297 235 497
rect 289 297 319 497
rect 393 297 423 497
<< ndiff >>
rect 27 161 79 177
rect 27 127 35 161
rect 69 127 79 161
rect 27 93 79 127
rect 27 59 35 93
rect 69 59 79 93
rect 27 47 79 59
rect 109 161 205 177
rect 109 127 123 161
rect 157 127 205 161
rect 109 93 205 127
rect 109 59 139 93
rect 173 59 205 93
rect 109 47 205 59
rect 235 161 289 177
rect 235 127 245 161
rect 279 127 289 161
rect 235 93 289 127
rect 235 59 245 93
rect 279 59 289 93
rect 235 47 289 59
rect 319 157 413 177
rect 319 123 365 157
rect 399 123 413 157
rect 319 89 413 123
rect 319 55 365 89
rect 399 55 413 89
rect 319 47 413 55
rect 443 161 495 177
rect 443 127 453 161
rect 487 127 495 161
rect 443 93 495 127
rect 443 59 453 93
rect 487 59 495 93
rect 443 47 495 59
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
rect 109 297 205 497
rect 235 407 289 497
rect 235 373 245 407
rect 279 373 289 407
rect 235 339 289 373
rect 235 305 245 339
rect 279 305 289 339
rect 235 297 289 305
rect 319 297 393 497
rect 423 479 525 497
rect 423 445 433 479
rect 467 445 525 479
rect 423 411 525 445
rect 423 377 433 411
rect 467 377 525 411
rect 423 343 525 377
rect 423 309 433 343
rect 467 309 525 343
rect 423 297 525 309
<< ndiffc >>
rect 35 127 69 161
rect 35 59 69 93
rect 123 127 157 161
rect 139 59 173 93
rect 245 127 279 161
rect 245 59 279 93
rect 365 123 399 157
rect 365 55 399 89
rect 453 127 487 161
rect 453 59 487 93
<< pdiffc >>
rect 35 445 69 479
rect 35 377 69 411
rect 35 309 69 343
rect 245 373 279 407
rect 245 305 279 339
rect 433 445 467 479
rect 433 377 467 411
rect 433 309 467 343
<< poly >>
rect 79 497 109 523
rect 205 497 235 523
rect 289 497 319 523
rect 393 497 423 523
rect 79 265 109 297
rect 205 265 235 297
rect 289 265 319 297
rect 393 265 423 297
rect 25 249 109 265
rect 25 215 35 249
rect 69 215 109 249
rect 25 199 109 215
rect 185 249 239 265
rect 185 215 195 249
rect 229 215 239 249
rect 185 199 239 215
rect 289 249 343 265
rect 289 215 299 249
rect 333 215 343 249
rect 289 199 343 215
rect 393 249 447 265
rect 393 215 403 249
rect 437 215 447 249
rect 393 199 447 215
rect 79 177 109 199
rect 205 177 235 199
rect 289 177 319 199
rect 413 177 443 199
rect 79 21 109 47
rect 205 21 235 47
rect 289 21 319 47
rect 413 21 443 47
<< polycont >>
rect 35 215 69 249
rect 195 215 229 249
rect 299 215 333 249
rect 403 215 437 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 19 479 85 527
rect 19 445 35 479
rect 69 445 85 479
rect 19 411 85 445
rect 19 377 35 411
rect 69 377 85 411
rect 417 479 533 527
rect 417 445 433 479
rect 467 445 533 479
rect 417 411 533 445
rect 19 343 85 377
rect 19 309 35 343
rect 69 309 85 343
rect 229 373 245 407
rect 279 373 295 407
rect 229 339 295 373
rect 229 337 245 339
rect 123 305 245 337
rect 279 305 295 339
rect 417 377 433 411
rect 467 377 533 411
rect 417 343 533 377
rect 417 309 433 343
rect 467 309 533 343
rect 123 303 295 305
rect 19 215 35 249
rect 69 215 85 249
rect 35 161 69 177
rect 35 93 69 127
rect 123 161 157 303
rect 195 249 231 265
rect 229 215 231 249
rect 195 199 231 215
rect 299 249 333 265
rect 387 215 403 249
rect 437 215 453 249
rect 299 199 333 215
rect 123 93 157 127
rect 229 127 245 161
rect 279 127 295 161
rect 229 93 295 127
rect 19 59 35 93
rect 69 59 85 93
rect 123 59 139 93
rect 173 59 189 93
rect 229 59 245 93
rect 279 59 295 93
rect 365 157 399 173
rect 365 89 399 123
rect 453 161 487 177
rect 453 93 487 127
rect 437 59 453 93
rect 487 59 503 93
rect 365 17 399 55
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
rect 35 127 69 161
rect 245 127 279 161
rect 453 127 487 161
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
rect 23 161 499 167
rect 23 127 35 161
rect 69 139 245 161
rect 69 127 81 139
rect 23 121 81 127
rect 233 127 245 139
rect 279 139 453 161
rect 279 127 291 139
rect 233 121 291 127
rect 441 127 453 139
rect 487 127 499 161
rect 441 121 499 127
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
flabel locali 19 215 85 249 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali 195 199 231 265 0 FreeSans 160 0 0 0 A2
port 2 nsew signal input
flabel locali 387 215 453 249 0 FreeSans 160 0 0 0 B1
port 3 nsew signal input
flabel locali 299 199 333 265 0 FreeSans 160 0 0 0 B2
port 4 nsew signal input
flabel locali 229 303 295 407 0 FreeSans 160 0 0 0 Y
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
