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
rect 94 48 194 223
rect 262 48 362 223
rect 430 48 530 198
<< mvpmos >>
rect 94 571 194 841
rect 262 571 362 841
rect 430 571 530 841
<< mvndiff >>
rect 31 165 94 223
rect 31 131 43 165
rect 77 131 94 165
rect 31 91 94 131
rect 31 57 43 91
rect 77 57 94 91
rect 31 48 94 57
rect 194 48 262 223
rect 362 198 412 223
rect 362 165 430 198
rect 362 131 379 165
rect 413 131 430 165
rect 362 48 430 131
rect 530 91 593 198
rect 530 57 547 91
rect 581 57 593 91
rect 530 48 593 57
<< mvpdiff >>
rect 31 794 94 841
rect 31 760 43 794
rect 77 760 94 794
rect 31 720 94 760
rect 31 686 43 720
rect 77 686 94 720
rect 31 646 94 686
rect 31 612 43 646
rect 77 612 94 646
rect 31 571 94 612
rect 194 831 262 841
rect 194 797 211 831
rect 245 797 262 831
rect 194 757 262 797
rect 194 723 211 757
rect 245 723 262 757
rect 194 683 262 723
rect 194 649 211 683
rect 245 649 262 683
rect 194 571 262 649
rect 362 794 430 841
rect 362 760 379 794
rect 413 760 430 794
rect 362 720 430 760
rect 362 686 379 720
rect 413 686 430 720
rect 362 646 430 686
rect 362 612 379 646
rect 413 612 430 646
rect 362 571 430 612
rect 530 794 593 841
rect 530 760 547 794
rect 581 760 593 794
rect 530 720 593 760
rect 530 686 547 720
rect 581 686 593 720
rect 530 646 593 686
rect 530 612 547 646
rect 581 612 593 646
rect 530 571 593 612
<< mvndiffc >>
rect 43 131 77 165
rect 43 57 77 91
rect 379 131 413 165
rect 547 57 581 91
<< mvpdiffc >>
rect 43 760 77 794
rect 43 686 77 720
rect 43 612 77 646
rect 211 797 245 831
rect 211 723 245 757
rect 211 649 245 683
rect 379 760 413 794
rect 379 686 413 720
rect 379 612 413 646
rect 547 760 581 794
rect 547 686 581 720
rect 547 612 581 646
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 94 387 194 571
rect 94 353 115 387
rect 149 353 194 387
rect 94 223 194 353
rect 262 424 362 571
rect 262 390 307 424
rect 341 390 362 424
rect 262 223 362 390
rect 430 387 530 571
rect 430 353 451 387
rect 485 353 530 387
rect 430 198 530 353
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
<< polycont >>
rect 115 353 149 387
rect 307 390 341 424
rect 451 353 485 387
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
rect 19 760 43 794
rect 43 720 77 760
rect 43 646 77 686
rect 43 575 77 612
rect 211 757 245 797
rect 355 760 379 794
rect 413 760 437 794
rect 523 760 547 794
rect 581 760 605 794
rect 211 683 245 723
rect 211 575 245 649
rect 379 720 413 760
rect 547 720 581 760
rect 379 646 413 686
rect 379 575 413 612
rect 523 686 547 720
rect 581 686 605 720
rect 523 646 581 686
rect 523 612 547 646
rect 523 575 581 612
rect 307 424 341 461
rect 115 387 149 424
rect 115 350 149 353
rect 115 316 269 350
rect 307 316 341 390
rect 451 387 485 424
rect 451 316 485 353
rect 43 165 77 239
rect 523 202 557 575
rect 379 168 557 202
rect 379 165 471 168
rect 355 131 379 165
rect 413 131 437 165
rect 43 91 77 131
rect 43 34 77 57
rect 547 91 581 128
rect 547 34 581 57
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
rect 67 760 77 794
rect 77 760 101 794
rect 379 760 413 794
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
rect 55 794 425 800
rect 55 760 67 794
rect 101 760 379 794
rect 413 760 425 794
rect 55 754 425 760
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
flabel locali 307 390 341 424 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 115 353 149 387 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 451 353 485 387 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 0 -48 672 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 840 672 936 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 379 168 413 202 0 FreeSans 320 0 0 0 Y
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
