magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2184 1932 2196
rect -1296 -914 1968 2184
rect -1260 -1308 1932 -914
<< nwell >>
rect -36 346 708 924
<< pwell >>
rect 0 48 34 82
<< mvnmos >>
rect 94 48 194 248
rect 262 48 362 248
rect 430 48 530 248
<< mvpmos >>
rect 94 441 194 841
rect 262 441 362 841
rect 430 441 530 841
<< mvndiff >>
rect 31 239 94 248
rect 31 205 43 239
rect 77 205 94 239
rect 31 128 94 205
rect 31 94 43 128
rect 77 94 94 128
rect 31 48 94 94
rect 194 48 262 248
rect 362 239 430 248
rect 362 205 379 239
rect 413 205 430 239
rect 362 165 430 205
rect 362 131 379 165
rect 413 131 430 165
rect 362 91 430 131
rect 362 57 379 91
rect 413 57 430 91
rect 362 48 430 57
rect 530 239 593 248
rect 530 205 547 239
rect 581 205 593 239
rect 530 128 593 205
rect 530 94 547 128
rect 581 94 593 128
rect 530 48 593 94
<< mvpdiff >>
rect 31 720 94 841
rect 31 686 43 720
rect 77 686 94 720
rect 31 646 94 686
rect 31 612 43 646
rect 77 612 94 646
rect 31 572 94 612
rect 31 538 43 572
rect 77 538 94 572
rect 31 498 94 538
rect 31 464 43 498
rect 77 464 94 498
rect 31 441 94 464
rect 194 831 262 841
rect 194 797 211 831
rect 245 797 262 831
rect 194 757 262 797
rect 194 723 211 757
rect 245 723 262 757
rect 194 683 262 723
rect 194 649 211 683
rect 245 649 262 683
rect 194 609 262 649
rect 194 575 211 609
rect 245 575 262 609
rect 194 535 262 575
rect 194 501 211 535
rect 245 501 262 535
rect 194 441 262 501
rect 362 720 430 841
rect 362 686 379 720
rect 413 686 430 720
rect 362 646 430 686
rect 362 612 379 646
rect 413 612 430 646
rect 362 572 430 612
rect 362 538 379 572
rect 413 538 430 572
rect 362 498 430 538
rect 362 464 379 498
rect 413 464 430 498
rect 362 441 430 464
rect 530 794 593 841
rect 530 760 547 794
rect 581 760 593 794
rect 530 720 593 760
rect 530 686 547 720
rect 581 686 593 720
rect 530 646 593 686
rect 530 612 547 646
rect 581 612 593 646
rect 530 572 593 612
rect 530 538 547 572
rect 581 538 593 572
rect 530 498 593 538
rect 530 464 547 498
rect 581 464 593 498
rect 530 441 593 464
<< mvndiffc >>
rect 43 205 77 239
rect 43 94 77 128
rect 379 205 413 239
rect 379 131 413 165
rect 379 57 413 91
rect 547 205 581 239
rect 547 94 581 128
<< mvpdiffc >>
rect 43 686 77 720
rect 43 612 77 646
rect 43 538 77 572
rect 43 464 77 498
rect 211 797 245 831
rect 211 723 245 757
rect 211 649 245 683
rect 211 575 245 609
rect 211 501 245 535
rect 379 686 413 720
rect 379 612 413 646
rect 379 538 413 572
rect 379 464 413 498
rect 547 760 581 794
rect 547 686 581 720
rect 547 612 581 646
rect 547 538 581 572
rect 547 464 581 498
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 94 350 194 441
rect 94 316 139 350
rect 173 316 194 350
rect 94 248 194 316
rect 262 387 362 441
rect 262 353 307 387
rect 341 353 362 387
rect 262 248 362 353
rect 430 350 530 441
rect 430 316 451 350
rect 485 316 530 350
rect 430 248 530 316
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
<< polycont >>
rect 139 316 173 350
rect 307 353 341 387
rect 451 316 485 350
<< locali >>
rect 0 905 672 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 511 905
rect 545 871 607 905
rect 641 871 672 905
rect 0 854 672 871
rect 162 831 294 854
rect 187 797 211 831
rect 245 797 269 831
rect 43 720 77 794
rect 211 757 245 797
rect 427 760 547 794
rect 581 760 605 794
rect 19 686 43 720
rect 43 646 77 686
rect 43 572 77 612
rect 43 498 77 538
rect 43 427 77 464
rect 211 683 245 723
rect 547 720 581 760
rect 355 686 379 720
rect 413 686 437 720
rect 211 609 245 649
rect 211 535 245 575
rect 211 427 245 501
rect 379 646 413 686
rect 379 572 413 612
rect 379 498 413 538
rect 379 427 413 464
rect 547 646 581 686
rect 547 572 581 612
rect 547 498 581 538
rect 283 353 307 387
rect 341 353 365 387
rect 115 316 139 350
rect 173 316 197 350
rect 43 239 77 276
rect 43 128 77 205
rect 139 168 173 316
rect 307 205 341 353
rect 451 350 485 424
rect 451 279 485 316
rect 379 239 413 276
rect 379 165 413 205
rect 19 94 43 128
rect 379 91 413 131
rect 547 239 581 464
rect 547 128 581 205
rect 523 94 547 128
rect 581 94 605 128
rect 355 57 379 91
rect 413 57 437 91
rect 330 34 462 57
rect 0 17 672 34
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 -34 672 -17
<< viali >>
rect 31 871 65 905
rect 127 871 161 905
rect 223 871 257 905
rect 319 871 353 905
rect 415 871 449 905
rect 511 871 545 905
rect 607 871 641 905
rect 67 686 77 720
rect 77 686 101 720
rect 379 686 413 720
rect 67 94 77 128
rect 77 94 101 128
rect 547 94 581 128
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
<< metal1 >>
rect 0 905 672 936
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 511 905
rect 545 871 607 905
rect 641 871 672 905
rect 0 840 672 871
rect 55 720 425 726
rect 55 686 67 720
rect 101 686 379 720
rect 413 686 425 720
rect 55 680 425 686
rect 55 128 593 134
rect 55 94 67 128
rect 101 94 547 128
rect 581 94 593 128
rect 55 88 593 94
rect 0 17 672 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 -48 672 -17
<< labels >>
flabel locali 139 316 173 350 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 307 353 341 387 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 451 316 485 350 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 0 -48 672 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 840 672 936 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 19 94 53 128 0 FreeSans 320 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 672 888
string LEFclass CORE
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 708 924
string MASKHINTS_HVNTM -36 0 708 285
string MASKHINTS_NSDM 0 0 672 273
string MASKHINTS_PSDM 0 416 672 888
<< end >>
