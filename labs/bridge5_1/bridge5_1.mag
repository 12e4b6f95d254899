magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 2180 1852
rect -1298 -999 2218 1842
rect -1260 -1308 2180 -999
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 0 920 261
<< scnmos >>
rect 268 47 298 177
rect 356 47 386 177
rect 564 47 594 177
rect 668 47 698 177
rect 798 47 828 177
<< scpmoshvt >>
rect 80 297 110 497
rect 160 297 190 497
rect 268 297 298 497
rect 356 297 386 497
rect 460 297 490 497
rect 564 297 594 497
rect 668 297 698 497
rect 798 297 828 497
<< ndiff >>
rect 215 161 268 177
rect 215 127 223 161
rect 257 127 268 161
rect 215 93 268 127
rect 215 59 223 93
rect 257 59 268 93
rect 215 47 268 59
rect 298 161 356 177
rect 298 127 311 161
rect 345 127 356 161
rect 298 93 356 127
rect 298 59 311 93
rect 345 59 356 93
rect 298 47 356 59
rect 386 161 457 177
rect 386 127 415 161
rect 449 127 457 161
rect 386 93 457 127
rect 386 59 415 93
rect 449 59 457 93
rect 386 47 457 59
rect 511 161 564 177
rect 511 127 519 161
rect 553 127 564 161
rect 511 93 564 127
rect 511 59 519 93
rect 553 59 564 93
rect 511 47 564 59
rect 594 161 668 177
rect 594 127 623 161
rect 657 127 668 161
rect 594 93 668 127
rect 594 59 623 93
rect 657 59 668 93
rect 594 47 668 59
rect 698 161 798 177
rect 698 127 727 161
rect 761 127 798 161
rect 698 93 798 127
rect 698 59 727 93
rect 761 59 798 93
rect 698 47 798 59
rect 828 161 883 177
rect 828 127 841 161
rect 875 127 883 161
rect 828 93 883 127
rect 828 59 841 93
rect 875 59 883 93
rect 828 47 883 59
<< pdiff >>
rect 27 411 80 497
rect 27 377 35 411
rect 69 377 80 411
rect 27 343 80 377
rect 27 309 35 343
rect 69 309 80 343
rect 27 297 80 309
rect 110 297 160 497
rect 190 411 268 497
rect 190 377 207 411
rect 241 377 268 411
rect 190 343 268 377
rect 190 309 207 343
rect 241 309 268 343
rect 190 297 268 309
rect 298 411 356 497
rect 298 377 311 411
rect 345 377 356 411
rect 298 343 356 377
rect 298 309 311 343
rect 345 309 356 343
rect 298 297 356 309
rect 386 297 460 497
rect 490 411 564 497
rect 490 377 510 411
rect 544 377 564 411
rect 490 343 564 377
rect 490 309 510 343
rect 544 309 564 343
rect 490 297 564 309
rect 594 411 668 497
rect 594 377 623 411
rect 657 377 668 411
rect 594 343 668 377
rect 594 309 623 343
rect 657 309 668 343
rect 594 297 668 309
rect 698 411 798 497
rect 698 377 727 411
rect 761 377 798 411
rect 698 343 798 377
rect 698 309 727 343
rect 761 309 798 343
rect 698 297 798 309
rect 828 411 883 497
rect 828 377 841 411
rect 875 377 883 411
rect 828 343 883 377
rect 828 309 841 343
rect 875 309 883 343
rect 828 297 883 309
<< ndiffc >>
rect 223 127 257 161
rect 223 59 257 93
rect 311 127 345 161
rect 311 59 345 93
rect 415 127 449 161
rect 415 59 449 93
rect 519 127 553 161
rect 519 59 553 93
rect 623 127 657 161
rect 623 59 657 93
rect 727 127 761 161
rect 727 59 761 93
rect 841 127 875 161
rect 841 59 875 93
<< pdiffc >>
rect 35 377 69 411
rect 35 309 69 343
rect 207 377 241 411
rect 207 309 241 343
rect 311 377 345 411
rect 311 309 345 343
rect 510 377 544 411
rect 510 309 544 343
rect 623 377 657 411
rect 623 309 657 343
rect 727 377 761 411
rect 727 309 761 343
rect 841 377 875 411
rect 841 309 875 343
<< poly >>
rect 80 497 110 523
rect 160 497 190 523
rect 268 497 298 523
rect 356 497 386 523
rect 460 497 490 523
rect 564 497 594 523
rect 668 497 698 523
rect 798 497 828 523
rect 80 265 110 297
rect 56 249 110 265
rect 56 215 66 249
rect 100 215 110 249
rect 56 199 110 215
rect 160 222 190 297
rect 268 222 298 297
rect 160 192 298 222
rect 160 126 190 192
rect 268 177 298 192
rect 356 265 386 297
rect 460 265 490 297
rect 564 265 594 297
rect 668 265 698 297
rect 798 265 828 297
rect 356 249 410 265
rect 356 215 366 249
rect 400 215 410 249
rect 356 199 410 215
rect 460 249 594 265
rect 460 215 510 249
rect 544 215 594 249
rect 460 199 594 215
rect 656 249 710 265
rect 656 215 666 249
rect 700 215 710 249
rect 656 199 710 215
rect 798 249 852 265
rect 798 215 808 249
rect 842 215 852 249
rect 798 199 852 215
rect 356 177 386 199
rect 564 177 594 199
rect 668 177 698 199
rect 798 177 828 199
rect 123 110 190 126
rect 123 76 133 110
rect 167 76 190 110
rect 123 60 190 76
rect 268 21 298 47
rect 356 21 386 47
rect 564 21 594 47
rect 668 21 698 47
rect 798 21 828 47
<< polycont >>
rect 66 215 100 249
rect 366 215 400 249
rect 510 215 544 249
rect 666 215 700 249
rect 808 215 842 249
rect 133 76 167 110
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 920 561
rect 35 411 69 427
rect 35 343 69 367
rect 35 293 69 309
rect 207 411 241 427
rect 207 343 241 377
rect 311 411 345 428
rect 311 343 345 377
rect 311 293 345 309
rect 510 411 544 427
rect 510 343 544 377
rect 623 411 657 427
rect 623 343 657 367
rect 623 293 657 309
rect 727 411 761 527
rect 727 343 761 377
rect 727 293 761 309
rect 841 411 875 428
rect 841 343 875 377
rect 841 293 875 309
rect 50 215 66 249
rect 100 215 366 249
rect 400 215 416 249
rect 494 215 510 249
rect 544 215 560 249
rect 650 215 666 249
rect 700 215 754 249
rect 792 215 808 249
rect 842 215 880 249
rect 223 161 257 177
rect 133 110 167 126
rect 133 60 167 76
rect 223 93 257 127
rect 311 173 345 177
rect 311 93 345 127
rect 415 161 449 177
rect 415 116 449 127
rect 519 173 553 177
rect 519 93 553 127
rect 623 173 657 177
rect 623 93 657 127
rect 727 161 761 177
rect 727 116 761 127
rect 841 161 875 177
rect 841 93 875 127
rect 295 59 311 93
rect 345 59 361 93
rect 399 59 415 93
rect 449 59 465 93
rect 503 59 519 93
rect 553 59 569 93
rect 607 59 623 93
rect 657 59 673 93
rect 711 59 727 93
rect 761 59 777 93
rect 223 17 257 59
rect 841 17 875 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 311 428 345 462
rect 35 377 69 401
rect 35 367 69 377
rect 207 309 241 327
rect 207 293 241 309
rect 510 309 544 327
rect 510 293 544 309
rect 623 377 657 401
rect 623 367 657 377
rect 841 428 875 462
rect 311 161 345 173
rect 311 139 345 161
rect 415 93 449 116
rect 519 161 553 173
rect 519 139 553 161
rect 623 161 657 173
rect 623 139 657 161
rect 727 93 761 116
rect 415 82 449 93
rect 727 82 761 93
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
<< metal1 >>
rect 0 561 920 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 920 561
rect 0 496 920 527
rect 299 462 887 468
rect 299 428 311 462
rect 345 440 841 462
rect 345 428 357 440
rect 299 422 357 428
rect 829 428 841 440
rect 875 428 887 462
rect 829 422 887 428
rect 23 401 81 407
rect 23 367 35 401
rect 69 389 81 401
rect 611 401 669 407
rect 611 389 623 401
rect 69 367 623 389
rect 657 367 669 401
rect 23 361 669 367
rect 195 327 253 333
rect 195 293 207 327
rect 241 315 253 327
rect 498 327 556 333
rect 498 315 510 327
rect 241 293 510 315
rect 544 315 556 327
rect 611 315 669 333
rect 544 293 669 315
rect 195 287 669 293
rect 299 178 357 179
rect 507 178 565 179
rect 299 173 565 178
rect 299 139 311 173
rect 345 150 519 173
rect 345 139 357 150
rect 299 133 357 139
rect 507 139 519 150
rect 553 139 565 173
rect 507 133 565 139
rect 611 173 669 287
rect 611 139 623 173
rect 657 139 669 173
rect 611 133 669 139
rect 403 116 461 122
rect 403 82 415 116
rect 449 104 461 116
rect 715 116 773 122
rect 715 104 727 116
rect 449 82 727 104
rect 761 82 773 116
rect 403 76 773 82
rect 0 17 920 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel locali 650 215 754 249 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 792 215 880 249 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 50 215 416 249 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 494 215 560 249 0 FreeSans 160 0 0 0 D
port 4 nsew signal input
flabel locali 133 60 167 126 0 FreeSans 160 0 0 0 E
port 5 nsew signal input
flabel locali 207 293 241 309 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 496 920 592 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel metal1 0 -48 920 48 0 FreeSans 160 0 0 0 VGND
port 8 nsew ground bidirectional
flabel nwell 20 460 80 520 0 FreeSans 160 0 0 0 VPB
port 9 nsew power bidirectional
flabel pwell 20 20 80 80 0 FreeSans 160 0 0 0 VNB
port 10 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NPC 0 195 920 269
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
<< end >>
