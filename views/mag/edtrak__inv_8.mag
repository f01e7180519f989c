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
rect 94 481 194 841
rect 262 481 362 841
rect 430 481 530 841
rect 598 481 698 841
rect 766 481 866 841
rect 934 481 1034 841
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
rect 530 239 598 248
rect 530 205 547 239
rect 581 205 598 239
rect 530 165 598 205
rect 530 131 547 165
rect 581 131 598 165
rect 530 48 598 131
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
rect 866 239 934 248
rect 866 205 883 239
rect 917 205 934 239
rect 866 165 934 205
rect 866 131 883 165
rect 917 131 934 165
rect 866 48 934 131
rect 1034 239 1097 248
rect 1034 205 1051 239
rect 1085 205 1097 239
rect 1034 165 1097 205
rect 1034 131 1051 165
rect 1085 131 1097 165
rect 1034 91 1097 131
rect 1034 57 1051 91
rect 1085 57 1097 91
rect 1034 48 1097 57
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
rect 194 757 262 841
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
rect 530 794 598 841
rect 530 760 547 794
rect 581 760 598 794
rect 530 720 598 760
rect 530 686 547 720
rect 581 686 598 720
rect 530 646 598 686
rect 530 612 547 646
rect 581 612 598 646
rect 530 535 598 612
rect 530 501 547 535
rect 581 501 598 535
rect 530 481 598 501
rect 698 831 766 841
rect 698 797 715 831
rect 749 797 766 831
rect 698 757 766 797
rect 698 723 715 757
rect 749 723 766 757
rect 698 683 766 723
rect 698 649 715 683
rect 749 649 766 683
rect 698 609 766 649
rect 698 575 715 609
rect 749 575 766 609
rect 698 535 766 575
rect 698 501 715 535
rect 749 501 766 535
rect 698 481 766 501
rect 866 757 934 841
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
rect 866 481 934 501
rect 1034 831 1097 841
rect 1034 797 1051 831
rect 1085 797 1097 831
rect 1034 757 1097 797
rect 1034 723 1051 757
rect 1085 723 1097 757
rect 1034 683 1097 723
rect 1034 649 1051 683
rect 1085 649 1097 683
rect 1034 609 1097 649
rect 1034 575 1051 609
rect 1085 575 1097 609
rect 1034 535 1097 575
rect 1034 501 1051 535
rect 1085 501 1097 535
rect 1034 481 1097 501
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
rect 715 205 749 239
rect 715 131 749 165
rect 715 57 749 91
rect 883 205 917 239
rect 883 131 917 165
rect 1051 205 1085 239
rect 1051 131 1085 165
rect 1051 57 1085 91
<< mvpdiffc >>
rect 43 797 77 831
rect 43 723 77 757
rect 43 649 77 683
rect 43 575 77 609
rect 43 501 77 535
rect 211 723 245 757
rect 211 649 245 683
rect 211 575 245 609
rect 211 501 245 535
rect 379 797 413 831
rect 379 723 413 757
rect 379 649 413 683
rect 379 575 413 609
rect 379 501 413 535
rect 547 760 581 794
rect 547 686 581 720
rect 547 612 581 646
rect 547 501 581 535
rect 715 797 749 831
rect 715 723 749 757
rect 715 649 749 683
rect 715 575 749 609
rect 715 501 749 535
rect 883 723 917 757
rect 883 649 917 683
rect 883 575 917 609
rect 883 501 917 535
rect 1051 797 1085 831
rect 1051 723 1085 757
rect 1051 649 1085 683
rect 1051 575 1085 609
rect 1051 501 1085 535
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 598 841 698 867
rect 766 841 866 867
rect 934 841 1034 867
rect 94 350 194 481
rect 94 316 139 350
rect 173 316 194 350
rect 94 248 194 316
rect 262 424 362 481
rect 262 390 307 424
rect 341 390 362 424
rect 262 350 362 390
rect 262 316 283 350
rect 317 316 362 350
rect 262 248 362 316
rect 430 424 530 481
rect 430 390 451 424
rect 485 390 530 424
rect 430 350 530 390
rect 430 316 475 350
rect 509 316 530 350
rect 430 248 530 316
rect 598 424 698 481
rect 598 390 643 424
rect 677 390 698 424
rect 598 350 698 390
rect 598 316 619 350
rect 653 316 698 350
rect 598 248 698 316
rect 766 424 866 481
rect 766 390 787 424
rect 821 390 866 424
rect 766 350 866 390
rect 766 316 811 350
rect 845 316 866 350
rect 766 248 866 316
rect 934 350 1034 481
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
rect 307 390 341 424
rect 283 316 317 350
rect 451 390 485 424
rect 475 316 509 350
rect 643 390 677 424
rect 619 316 653 350
rect 787 390 821 424
rect 811 316 845 350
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
rect 17 831 126 854
rect 330 831 462 854
rect 666 831 798 854
rect 1002 831 1134 854
rect 19 797 43 831
rect 77 797 101 831
rect 355 797 379 831
rect 413 797 437 831
rect 691 797 715 831
rect 749 797 773 831
rect 1027 797 1051 831
rect 1085 797 1109 831
rect 43 757 77 797
rect 43 683 77 723
rect 43 609 77 649
rect 43 535 77 575
rect 43 464 77 501
rect 211 757 245 794
rect 211 683 245 723
rect 211 609 245 649
rect 211 535 245 575
rect 139 350 173 387
rect 139 279 173 316
rect 211 276 245 501
rect 379 757 413 797
rect 523 760 547 794
rect 581 760 605 794
rect 379 683 413 723
rect 379 609 413 649
rect 379 535 413 575
rect 379 464 413 501
rect 547 720 581 760
rect 547 646 581 686
rect 547 535 581 612
rect 307 424 341 461
rect 307 387 341 390
rect 283 353 341 387
rect 451 424 485 461
rect 451 387 485 390
rect 451 353 509 387
rect 283 350 317 353
rect 283 279 317 316
rect 475 350 509 353
rect 475 279 509 316
rect 547 276 581 501
rect 715 757 749 797
rect 715 683 749 723
rect 715 609 749 649
rect 715 535 749 575
rect 883 757 917 794
rect 883 683 917 723
rect 883 609 917 649
rect 883 535 917 575
rect 1051 757 1085 797
rect 1051 683 1085 723
rect 1051 609 1085 649
rect 1051 535 1085 575
rect 859 501 883 535
rect 917 501 941 535
rect 715 464 749 501
rect 643 424 677 461
rect 787 424 821 461
rect 763 390 787 424
rect 821 390 845 424
rect 643 387 677 390
rect 619 353 677 387
rect 619 350 653 353
rect 787 350 845 390
rect 787 316 811 350
rect 619 279 653 316
rect 811 279 845 316
rect 883 276 917 501
rect 1051 464 1085 501
rect 955 350 989 387
rect 955 279 989 316
rect 43 239 77 276
rect 211 239 245 242
rect 379 239 413 276
rect 547 239 581 242
rect 715 239 749 276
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
rect 715 165 749 205
rect 715 91 749 131
rect 883 239 917 242
rect 883 165 917 205
rect 883 94 917 131
rect 1051 239 1085 276
rect 1051 165 1085 205
rect 1051 91 1085 131
rect 19 57 43 91
rect 77 57 101 91
rect 355 57 379 91
rect 413 57 437 91
rect 691 57 715 91
rect 749 57 773 91
rect 1027 57 1051 91
rect 1085 57 1109 91
rect 17 34 126 57
rect 330 34 462 57
rect 666 34 798 57
rect 1002 34 1134 57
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
rect 139 316 173 350
rect 307 390 341 424
rect 451 390 485 424
rect 283 316 317 350
rect 475 316 509 350
rect 643 390 677 424
rect 787 390 821 424
rect 619 316 653 350
rect 811 316 845 350
rect 955 316 989 350
rect 211 242 245 276
rect 547 242 581 276
rect 883 242 917 276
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
rect 295 424 497 430
rect 295 390 307 424
rect 341 390 451 424
rect 485 390 497 424
rect 295 384 497 390
rect 631 424 833 430
rect 631 390 643 424
rect 677 390 787 424
rect 821 390 833 424
rect 631 384 833 390
rect 127 350 329 356
rect 127 316 139 350
rect 173 316 283 350
rect 317 316 329 350
rect 127 310 329 316
rect 463 350 665 356
rect 463 316 475 350
rect 509 316 619 350
rect 653 316 665 350
rect 463 310 665 316
rect 799 350 1001 356
rect 799 316 811 350
rect 845 316 955 350
rect 989 316 1001 350
rect 799 310 1001 316
rect 199 276 929 282
rect 199 242 211 276
rect 245 242 547 276
rect 581 242 883 276
rect 917 242 929 276
rect 199 236 929 242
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
flabel locali 763 390 787 424 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 1152 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 840 1152 936 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 211 94 245 128 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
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
