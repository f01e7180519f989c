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
rect 94 481 194 841
rect 262 481 362 841
rect 430 481 530 841
<< mvndiff >>
rect 31 239 94 248
rect 31 205 43 239
rect 77 205 94 239
rect 31 165 94 205
rect 31 131 43 165
rect 77 131 94 165
rect 31 91 94 131
rect 31 57 43 91
rect 77 57 94 91
rect 31 48 94 57
rect 194 239 262 248
rect 194 205 211 239
rect 245 205 262 239
rect 194 165 262 205
rect 194 131 211 165
rect 245 131 262 165
rect 194 48 262 131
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
rect 530 165 593 205
rect 530 131 547 165
rect 581 131 593 165
rect 530 48 593 131
<< mvpdiff >>
rect 31 831 94 841
rect 31 797 43 831
rect 77 797 94 831
rect 31 757 94 797
rect 31 723 43 757
rect 77 723 94 757
rect 31 683 94 723
rect 31 649 43 683
rect 77 649 94 683
rect 31 609 94 649
rect 31 575 43 609
rect 77 575 94 609
rect 31 535 94 575
rect 31 501 43 535
rect 77 501 94 535
rect 31 481 94 501
rect 194 794 262 841
rect 194 760 211 794
rect 245 760 262 794
rect 194 720 262 760
rect 194 686 211 720
rect 245 686 262 720
rect 194 646 262 686
rect 194 612 211 646
rect 245 612 262 646
rect 194 535 262 612
rect 194 501 211 535
rect 245 501 262 535
rect 194 481 262 501
rect 362 831 430 841
rect 362 797 379 831
rect 413 797 430 831
rect 362 757 430 797
rect 362 723 379 757
rect 413 723 430 757
rect 362 683 430 723
rect 362 649 379 683
rect 413 649 430 683
rect 362 609 430 649
rect 362 575 379 609
rect 413 575 430 609
rect 362 535 430 575
rect 362 501 379 535
rect 413 501 430 535
rect 362 481 430 501
rect 530 757 593 841
rect 530 723 547 757
rect 581 723 593 757
rect 530 683 593 723
rect 530 649 547 683
rect 581 649 593 683
rect 530 609 593 649
rect 530 575 547 609
rect 581 575 593 609
rect 530 535 593 575
rect 530 501 547 535
rect 581 501 593 535
rect 530 481 593 501
<< mvndiffc >>
rect 43 205 77 239
rect 43 131 77 165
rect 43 57 77 91
rect 211 205 245 239
rect 211 131 245 165
rect 379 205 413 239
rect 379 131 413 165
rect 379 57 413 91
rect 547 205 581 239
rect 547 131 581 165
<< mvpdiffc >>
rect 43 797 77 831
rect 43 723 77 757
rect 43 649 77 683
rect 43 575 77 609
rect 43 501 77 535
rect 211 760 245 794
rect 211 686 245 720
rect 211 612 245 646
rect 211 501 245 535
rect 379 797 413 831
rect 379 723 413 757
rect 379 649 413 683
rect 379 575 413 609
rect 379 501 413 535
rect 547 723 581 757
rect 547 649 581 683
rect 547 575 581 609
rect 547 501 581 535
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 94 424 194 481
rect 94 390 139 424
rect 173 390 194 424
rect 94 350 194 390
rect 94 316 115 350
rect 149 316 194 350
rect 94 248 194 316
rect 262 424 362 481
rect 262 390 283 424
rect 317 390 362 424
rect 262 350 362 390
rect 262 316 307 350
rect 341 316 362 350
rect 262 248 362 316
rect 430 350 530 481
rect 430 316 451 350
rect 485 316 530 350
rect 430 248 530 316
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
<< polycont >>
rect 139 390 173 424
rect 115 316 149 350
rect 283 390 317 424
rect 307 316 341 350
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
rect 17 831 126 854
rect 330 831 462 854
rect 19 797 43 831
rect 77 797 101 831
rect 355 797 379 831
rect 413 797 437 831
rect 43 757 77 797
rect 187 760 211 794
rect 245 760 269 794
rect 43 683 77 723
rect 43 609 77 649
rect 43 535 77 575
rect 211 720 245 760
rect 211 646 245 686
rect 211 535 245 612
rect 379 757 413 797
rect 379 683 413 723
rect 379 609 413 649
rect 379 535 413 575
rect 547 757 581 794
rect 547 683 581 723
rect 547 609 581 649
rect 547 535 581 575
rect 187 501 211 535
rect 245 501 269 535
rect 523 501 547 535
rect 581 501 605 535
rect 43 464 77 501
rect 139 424 173 461
rect 139 387 173 390
rect 115 353 173 387
rect 115 350 149 353
rect 43 239 77 276
rect 115 242 149 316
rect 211 276 245 501
rect 379 464 413 501
rect 283 424 317 461
rect 283 353 317 390
rect 283 350 351 353
rect 283 316 307 350
rect 341 316 365 350
rect 427 316 451 350
rect 485 316 509 350
rect 547 276 581 501
rect 211 239 245 242
rect 379 239 413 276
rect 547 239 581 242
rect 187 205 211 239
rect 245 205 269 239
rect 523 205 547 239
rect 581 205 605 239
rect 43 165 77 205
rect 43 91 77 131
rect 211 165 245 205
rect 211 94 245 131
rect 379 165 413 205
rect 379 91 413 131
rect 547 165 581 205
rect 547 94 581 131
rect 19 57 43 91
rect 77 57 101 91
rect 355 57 379 91
rect 413 57 437 91
rect 17 34 126 57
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
rect 139 390 173 424
rect 283 390 317 424
rect 307 316 341 350
rect 451 316 485 350
rect 211 242 245 276
rect 547 242 581 276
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
rect 127 424 329 430
rect 127 390 139 424
rect 173 390 283 424
rect 317 390 329 424
rect 127 384 329 390
rect 295 350 497 356
rect 295 316 307 350
rect 341 316 451 350
rect 485 316 497 350
rect 295 310 497 316
rect 199 276 593 282
rect 199 242 211 276
rect 245 242 547 276
rect 581 242 593 276
rect 199 236 593 242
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
flabel locali 115 316 149 350 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 672 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 840 672 936 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 187 760 221 794 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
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
