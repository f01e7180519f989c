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
rect 94 48 194 236
rect 262 48 362 198
rect 430 48 530 198
<< mvpmos >>
rect 94 503 194 841
rect 262 571 362 841
rect 430 571 530 841
<< mvndiff >>
rect 31 202 94 236
rect 31 168 43 202
rect 77 168 94 202
rect 31 48 94 168
rect 194 198 244 236
rect 194 165 262 198
rect 194 131 211 165
rect 245 131 262 165
rect 194 91 262 131
rect 194 57 211 91
rect 245 57 262 91
rect 194 48 262 57
rect 362 165 430 198
rect 362 131 379 165
rect 413 131 430 165
rect 362 48 430 131
rect 530 165 593 198
rect 530 131 547 165
rect 581 131 593 165
rect 530 91 593 131
rect 530 57 547 91
rect 581 57 593 91
rect 530 48 593 57
<< mvpdiff >>
rect 31 757 94 841
rect 31 723 43 757
rect 77 723 94 757
rect 31 683 94 723
rect 31 649 43 683
rect 77 649 94 683
rect 31 572 94 649
rect 31 538 43 572
rect 77 538 94 572
rect 31 503 94 538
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
rect 530 831 593 841
rect 530 797 547 831
rect 581 797 593 831
rect 530 757 593 797
rect 530 723 547 757
rect 581 723 593 757
rect 530 683 593 723
rect 530 649 547 683
rect 581 649 593 683
rect 530 571 593 649
rect 194 503 244 571
<< mvndiffc >>
rect 43 168 77 202
rect 211 131 245 165
rect 211 57 245 91
rect 379 131 413 165
rect 547 131 581 165
rect 547 57 581 91
<< mvpdiffc >>
rect 43 723 77 757
rect 43 649 77 683
rect 43 538 77 572
rect 211 797 245 831
rect 211 723 245 757
rect 211 649 245 683
rect 379 760 413 794
rect 379 686 413 720
rect 379 612 413 646
rect 547 797 581 831
rect 547 723 581 757
rect 547 649 581 683
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 94 387 194 503
rect 94 353 139 387
rect 173 353 194 387
rect 94 236 194 353
rect 262 350 362 571
rect 262 316 307 350
rect 341 316 362 350
rect 262 198 362 316
rect 430 350 530 571
rect 430 316 475 350
rect 509 316 530 350
rect 430 198 530 316
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
<< polycont >>
rect 139 353 173 387
rect 307 316 341 350
rect 475 316 509 350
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
rect 211 831 245 854
rect 43 757 77 794
rect 43 683 77 723
rect 43 572 77 649
rect 211 757 245 797
rect 547 831 581 854
rect 355 760 379 794
rect 413 760 437 794
rect 211 683 245 723
rect 211 612 245 649
rect 379 720 413 760
rect 379 646 413 686
rect 43 350 77 538
rect 139 387 173 424
rect 43 316 67 350
rect 43 279 101 316
rect 43 202 77 279
rect 139 242 173 353
rect 307 350 341 387
rect 307 279 341 316
rect 19 168 43 202
rect 77 168 101 202
rect 43 131 77 168
rect 211 165 245 202
rect 379 165 413 612
rect 547 757 581 797
rect 547 683 581 723
rect 547 575 581 649
rect 451 316 475 350
rect 509 316 533 350
rect 547 165 581 202
rect 355 131 379 165
rect 413 131 437 165
rect 211 91 245 131
rect 547 91 581 131
rect 187 57 211 91
rect 245 57 269 91
rect 523 57 547 91
rect 581 57 605 91
rect 162 34 294 57
rect 498 34 630 57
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
rect 67 316 101 350
rect 307 316 341 350
rect 475 316 509 350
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
rect 55 350 521 356
rect 55 316 67 350
rect 101 316 307 350
rect 341 316 475 350
rect 509 316 521 350
rect 55 310 521 316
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
flabel locali 139 353 173 387 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 672 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 840 672 936 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 355 760 389 794 0 FreeSans 320 0 0 0 X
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
