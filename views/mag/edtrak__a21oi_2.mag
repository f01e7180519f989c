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
rect 31 757 94 841
rect 31 723 43 757
rect 77 723 94 757
rect 31 683 94 723
rect 31 649 43 683
rect 77 649 94 683
rect 31 609 94 649
rect 31 575 43 609
rect 77 575 94 609
rect 31 498 94 575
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
rect 362 757 430 841
rect 362 723 379 757
rect 413 723 430 757
rect 362 683 430 723
rect 362 649 379 683
rect 413 649 430 683
rect 362 572 430 649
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
rect 698 757 766 841
rect 698 723 715 757
rect 749 723 766 757
rect 698 683 766 723
rect 698 649 715 683
rect 749 649 766 683
rect 698 572 766 649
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
rect 866 572 934 649
rect 866 538 883 572
rect 917 538 934 572
rect 866 498 934 538
rect 866 464 883 498
rect 917 464 934 498
rect 866 441 934 464
rect 1034 757 1097 841
rect 1034 723 1051 757
rect 1085 723 1097 757
rect 1034 683 1097 723
rect 1034 649 1051 683
rect 1085 649 1097 683
rect 1034 609 1097 649
rect 1034 575 1051 609
rect 1085 575 1097 609
rect 1034 498 1097 575
rect 1034 464 1051 498
rect 1085 464 1097 498
rect 1034 441 1097 464
<< mvndiffc >>
rect 43 205 77 239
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
rect 43 723 77 757
rect 43 649 77 683
rect 43 575 77 609
rect 43 464 77 498
rect 211 797 245 831
rect 211 723 245 757
rect 211 649 245 683
rect 211 575 245 609
rect 211 501 245 535
rect 379 723 413 757
rect 379 649 413 683
rect 379 538 413 572
rect 379 464 413 498
rect 547 760 581 794
rect 547 686 581 720
rect 547 612 581 646
rect 547 538 581 572
rect 547 464 581 498
rect 715 723 749 757
rect 715 649 749 683
rect 715 538 749 572
rect 715 464 749 498
rect 883 797 917 831
rect 883 723 917 757
rect 883 649 917 683
rect 883 538 917 572
rect 883 464 917 498
rect 1051 723 1085 757
rect 1051 649 1085 683
rect 1051 575 1085 609
rect 1051 464 1085 498
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 598 841 698 867
rect 766 841 866 867
rect 934 841 1034 867
rect 94 350 194 441
rect 94 316 139 350
rect 173 316 194 350
rect 94 248 194 316
rect 262 387 362 441
rect 262 353 307 387
rect 341 353 362 387
rect 262 248 362 353
rect 430 350 530 441
rect 430 316 475 350
rect 509 316 530 350
rect 430 248 530 316
rect 598 350 698 441
rect 598 316 619 350
rect 653 316 698 350
rect 598 248 698 316
rect 766 387 866 441
rect 766 353 811 387
rect 845 353 866 387
rect 766 248 866 353
rect 934 350 1034 441
rect 934 316 955 350
rect 989 316 1034 350
rect 934 248 1034 316
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
rect 598 22 698 48
rect 766 22 866 48
rect 934 22 1034 48
<< polycont >>
rect 139 316 173 350
rect 307 353 341 387
rect 475 316 509 350
rect 619 316 653 350
rect 811 353 845 387
rect 955 316 989 350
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
rect 162 831 294 854
rect 834 831 966 854
rect 187 797 211 831
rect 245 797 269 831
rect 859 797 883 831
rect 917 797 941 831
rect 43 757 77 794
rect 43 683 77 723
rect 43 609 77 649
rect 43 498 77 575
rect 211 757 245 797
rect 211 683 245 723
rect 211 609 245 649
rect 211 535 245 575
rect 19 464 43 498
rect 211 464 245 501
rect 379 757 413 794
rect 523 760 547 794
rect 581 760 605 794
rect 379 683 413 723
rect 379 572 413 649
rect 379 498 413 538
rect 547 720 581 760
rect 547 646 581 686
rect 547 572 581 612
rect 547 498 581 538
rect 355 464 379 498
rect 413 464 437 498
rect 43 427 77 464
rect 139 350 173 424
rect 307 387 341 390
rect 283 353 307 387
rect 341 353 365 387
rect 115 316 139 350
rect 173 316 197 350
rect 139 276 173 316
rect 43 239 77 276
rect 307 205 341 353
rect 475 350 509 387
rect 475 279 509 316
rect 379 239 413 276
rect 43 128 77 205
rect 379 165 413 205
rect 19 94 43 128
rect 379 91 413 131
rect 547 239 581 464
rect 715 757 749 794
rect 715 683 749 723
rect 715 572 749 649
rect 715 498 749 538
rect 715 427 749 464
rect 883 757 917 797
rect 883 683 917 723
rect 883 572 917 649
rect 883 498 917 538
rect 1051 757 1085 794
rect 1051 683 1085 723
rect 1051 609 1085 649
rect 1051 498 1085 575
rect 1027 464 1051 498
rect 1085 464 1109 498
rect 883 427 917 464
rect 811 387 845 390
rect 619 350 653 387
rect 811 316 845 353
rect 955 350 989 387
rect 931 316 955 350
rect 619 279 653 316
rect 931 279 989 316
rect 931 276 965 279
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
rect 67 464 77 498
rect 77 464 101 498
rect 379 464 413 498
rect 307 390 341 424
rect 139 242 173 276
rect 475 316 509 350
rect 67 94 77 128
rect 77 94 101 128
rect 715 464 749 498
rect 1051 464 1085 498
rect 811 390 845 424
rect 619 316 653 350
rect 931 242 965 276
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
rect 55 498 425 504
rect 55 464 67 498
rect 101 464 379 498
rect 413 464 425 498
rect 55 458 425 464
rect 703 498 1097 504
rect 703 464 715 498
rect 749 464 1051 498
rect 1085 464 1097 498
rect 703 458 1097 464
rect 295 424 857 430
rect 295 390 307 424
rect 341 390 811 424
rect 845 390 857 424
rect 295 384 857 390
rect 463 350 665 356
rect 463 316 475 350
rect 509 316 619 350
rect 653 316 665 350
rect 463 310 665 316
rect 127 276 977 282
rect 127 242 139 276
rect 173 242 931 276
rect 965 242 977 276
rect 127 236 977 242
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
flabel locali 139 316 173 350 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 307 353 341 387 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 475 279 509 313 0 FreeSans 320 0 0 0 B1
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
