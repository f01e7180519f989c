magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2184 2412 2196
rect -1296 -914 2448 2184
rect -1260 -1308 2412 -914
<< nwell >>
rect -36 346 1188 924
<< pwell >>
rect 0 48 34 82
<< mvnmos >>
rect 94 48 194 248
rect 262 48 362 248
rect 430 48 530 248
rect 598 48 698 248
rect 766 48 866 248
rect 934 48 1034 248
<< mvpmos >>
rect 94 441 194 841
rect 262 441 362 841
rect 430 441 530 841
rect 598 441 698 841
rect 766 441 866 841
rect 934 441 1034 841
<< mvndiff >>
rect 31 202 94 248
rect 31 168 43 202
rect 77 168 94 202
rect 31 128 94 168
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
rect 530 239 598 248
rect 530 205 547 239
rect 581 205 598 239
rect 530 128 598 205
rect 530 94 547 128
rect 581 94 598 128
rect 530 48 598 94
rect 698 239 766 248
rect 698 205 715 239
rect 749 205 766 239
rect 698 165 766 205
rect 698 131 715 165
rect 749 131 766 165
rect 698 91 766 131
rect 698 57 715 91
rect 749 57 766 91
rect 698 48 766 57
rect 866 48 934 248
rect 1034 202 1097 248
rect 1034 168 1051 202
rect 1085 168 1097 202
rect 1034 128 1097 168
rect 1034 94 1051 128
rect 1085 94 1097 128
rect 1034 48 1097 94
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
rect 194 720 262 797
rect 194 686 211 720
rect 245 686 262 720
rect 194 609 262 686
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
rect 530 794 598 841
rect 530 760 547 794
rect 581 760 598 794
rect 530 720 598 760
rect 530 686 547 720
rect 581 686 598 720
rect 530 646 598 686
rect 530 612 547 646
rect 581 612 598 646
rect 530 572 598 612
rect 530 538 547 572
rect 581 538 598 572
rect 530 498 598 538
rect 530 464 547 498
rect 581 464 598 498
rect 530 441 598 464
rect 698 720 766 841
rect 698 686 715 720
rect 749 686 766 720
rect 698 646 766 686
rect 698 612 715 646
rect 749 612 766 646
rect 698 572 766 612
rect 698 538 715 572
rect 749 538 766 572
rect 698 498 766 538
rect 698 464 715 498
rect 749 464 766 498
rect 698 441 766 464
rect 866 831 934 841
rect 866 797 883 831
rect 917 797 934 831
rect 866 757 934 797
rect 866 723 883 757
rect 917 723 934 757
rect 866 683 934 723
rect 866 649 883 683
rect 917 649 934 683
rect 866 609 934 649
rect 866 575 883 609
rect 917 575 934 609
rect 866 535 934 575
rect 866 501 883 535
rect 917 501 934 535
rect 866 441 934 501
rect 1034 720 1097 841
rect 1034 686 1051 720
rect 1085 686 1097 720
rect 1034 646 1097 686
rect 1034 612 1051 646
rect 1085 612 1097 646
rect 1034 572 1097 612
rect 1034 538 1051 572
rect 1085 538 1097 572
rect 1034 498 1097 538
rect 1034 464 1051 498
rect 1085 464 1097 498
rect 1034 441 1097 464
<< mvndiffc >>
rect 43 168 77 202
rect 43 94 77 128
rect 379 205 413 239
rect 379 131 413 165
rect 379 57 413 91
rect 547 205 581 239
rect 547 94 581 128
rect 715 205 749 239
rect 715 131 749 165
rect 715 57 749 91
rect 1051 168 1085 202
rect 1051 94 1085 128
<< mvpdiffc >>
rect 43 686 77 720
rect 43 612 77 646
rect 43 538 77 572
rect 43 464 77 498
rect 211 797 245 831
rect 211 686 245 720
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
rect 715 686 749 720
rect 715 612 749 646
rect 715 538 749 572
rect 715 464 749 498
rect 883 797 917 831
rect 883 723 917 757
rect 883 649 917 683
rect 883 575 917 609
rect 883 501 917 535
rect 1051 686 1085 720
rect 1051 612 1085 646
rect 1051 538 1085 572
rect 1051 464 1085 498
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 598 841 698 867
rect 766 841 866 867
rect 934 841 1034 867
rect 94 387 194 441
rect 94 353 115 387
rect 149 353 194 387
rect 94 248 194 353
rect 262 350 362 441
rect 262 316 307 350
rect 341 316 362 350
rect 262 248 362 316
rect 430 387 530 441
rect 430 353 475 387
rect 509 353 530 387
rect 430 248 530 353
rect 598 387 698 441
rect 598 353 643 387
rect 677 353 698 387
rect 598 248 698 353
rect 766 350 866 441
rect 766 316 787 350
rect 821 316 866 350
rect 766 248 866 316
rect 934 387 1034 441
rect 934 353 955 387
rect 989 353 1034 387
rect 934 248 1034 353
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
rect 598 22 698 48
rect 766 22 866 48
rect 934 22 1034 48
<< polycont >>
rect 115 353 149 387
rect 307 316 341 350
rect 475 353 509 387
rect 643 353 677 387
rect 787 316 821 350
rect 955 353 989 387
<< locali >>
rect 0 905 1152 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 511 905
rect 545 871 607 905
rect 641 871 703 905
rect 737 871 799 905
rect 833 871 895 905
rect 929 871 991 905
rect 1025 871 1087 905
rect 1121 871 1152 905
rect 0 854 1152 871
rect 211 831 245 854
rect 43 720 77 757
rect 211 720 245 797
rect 883 831 917 854
rect 523 760 547 794
rect 581 760 605 794
rect 43 646 77 686
rect 43 572 77 612
rect 43 498 77 538
rect 211 609 245 686
rect 211 535 245 575
rect 43 427 77 464
rect 211 464 245 501
rect 379 720 413 757
rect 379 646 413 686
rect 379 572 413 612
rect 379 498 413 538
rect 547 720 581 760
rect 715 720 749 794
rect 883 757 917 797
rect 691 686 715 720
rect 749 686 773 720
rect 547 646 581 686
rect 547 572 581 612
rect 547 498 581 538
rect 715 646 749 686
rect 715 572 749 612
rect 715 498 749 538
rect 523 464 547 498
rect 581 464 605 498
rect 883 683 917 723
rect 883 609 917 649
rect 883 535 917 575
rect 883 464 917 501
rect 1051 720 1085 794
rect 1051 646 1085 686
rect 1051 572 1085 612
rect 1051 498 1085 538
rect 115 387 149 464
rect 379 427 413 464
rect 475 387 509 390
rect 91 353 115 387
rect 149 353 173 387
rect 43 202 77 276
rect 115 242 149 353
rect 283 316 307 350
rect 341 316 365 350
rect 475 316 509 353
rect 43 128 77 168
rect 379 239 413 276
rect 379 165 413 205
rect 19 94 43 128
rect 379 91 413 131
rect 547 239 581 464
rect 715 427 749 464
rect 643 387 677 390
rect 955 387 989 464
rect 1051 427 1085 464
rect 643 316 677 353
rect 787 350 821 387
rect 955 316 989 353
rect 787 279 821 316
rect 547 128 581 205
rect 715 239 749 276
rect 715 165 749 205
rect 523 94 547 128
rect 581 94 605 128
rect 715 91 749 131
rect 1051 202 1085 276
rect 1051 128 1085 168
rect 1027 94 1051 128
rect 1085 94 1109 128
rect 355 57 379 91
rect 413 57 437 91
rect 691 57 715 91
rect 749 57 773 91
rect 330 34 462 57
rect 666 34 798 57
rect 0 17 1152 34
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 0 -34 1152 -17
<< viali >>
rect 31 871 65 905
rect 127 871 161 905
rect 223 871 257 905
rect 319 871 353 905
rect 415 871 449 905
rect 511 871 545 905
rect 607 871 641 905
rect 703 871 737 905
rect 799 871 833 905
rect 895 871 929 905
rect 991 871 1025 905
rect 1087 871 1121 905
rect 67 686 77 720
rect 77 686 101 720
rect 115 464 149 498
rect 379 686 413 720
rect 715 686 749 720
rect 1051 686 1085 720
rect 955 464 989 498
rect 475 390 509 424
rect 307 316 341 350
rect 67 94 77 128
rect 77 94 101 128
rect 643 390 677 424
rect 787 316 821 350
rect 547 94 581 128
rect 1051 94 1085 128
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
<< metal1 >>
rect 0 905 1152 936
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 511 905
rect 545 871 607 905
rect 641 871 703 905
rect 737 871 799 905
rect 833 871 895 905
rect 929 871 991 905
rect 1025 871 1087 905
rect 1121 871 1152 905
rect 0 840 1152 871
rect 55 720 425 726
rect 55 686 67 720
rect 101 686 379 720
rect 413 686 425 720
rect 55 680 425 686
rect 703 720 1097 726
rect 703 686 715 720
rect 749 686 1051 720
rect 1085 686 1097 720
rect 703 680 1097 686
rect 103 498 1001 504
rect 103 464 115 498
rect 149 464 955 498
rect 989 464 1001 498
rect 103 458 1001 464
rect 463 424 689 430
rect 463 390 475 424
rect 509 390 643 424
rect 677 390 689 424
rect 463 384 689 390
rect 295 350 833 356
rect 295 316 307 350
rect 341 316 787 350
rect 821 316 833 350
rect 295 310 833 316
rect 55 128 1097 134
rect 55 94 67 128
rect 101 94 547 128
rect 581 94 1051 128
rect 1085 94 1097 128
rect 55 88 1097 94
rect 0 17 1152 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 0 -48 1152 -17
<< labels >>
flabel locali 115 353 149 387 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 283 316 307 350 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 475 353 509 387 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 0 -48 1152 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 840 1152 936 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 19 94 53 128 0 FreeSans 320 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 888
string LEFclass CORE
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 1188 924
string MASKHINTS_HVNTM -36 0 1188 285
string MASKHINTS_NSDM 0 0 1152 273
string MASKHINTS_PSDM 0 416 1152 888
<< end >>
