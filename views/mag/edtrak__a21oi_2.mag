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
rect 94 48 194 223
rect 262 48 362 223
rect 430 48 530 198
rect 598 48 698 198
rect 766 48 866 223
rect 934 48 1034 223
<< mvpmos >>
rect 94 571 194 841
rect 262 571 362 841
rect 430 571 530 841
rect 598 571 698 841
rect 766 571 866 841
rect 934 571 1034 841
<< mvndiff >>
rect 31 202 94 223
rect 31 168 43 202
rect 77 168 94 202
rect 31 91 94 168
rect 31 57 43 91
rect 77 57 94 91
rect 31 48 94 57
rect 194 48 262 223
rect 362 198 412 223
rect 716 198 766 223
rect 362 165 430 198
rect 362 131 379 165
rect 413 131 430 165
rect 362 48 430 131
rect 530 165 598 198
rect 530 131 547 165
rect 581 131 598 165
rect 530 91 598 131
rect 530 57 547 91
rect 581 57 598 91
rect 530 48 598 57
rect 698 165 766 198
rect 698 131 715 165
rect 749 131 766 165
rect 698 48 766 131
rect 866 48 934 223
rect 1034 202 1097 223
rect 1034 168 1051 202
rect 1085 168 1097 202
rect 1034 91 1097 168
rect 1034 57 1051 91
rect 1085 57 1097 91
rect 1034 48 1097 57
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
rect 194 720 262 797
rect 194 686 211 720
rect 245 686 262 720
rect 194 646 262 686
rect 194 612 211 646
rect 245 612 262 646
rect 194 571 262 612
rect 362 794 430 841
rect 362 760 379 794
rect 413 760 430 794
rect 362 571 430 760
rect 530 794 598 841
rect 530 760 547 794
rect 581 760 598 794
rect 530 720 598 760
rect 530 686 547 720
rect 581 686 598 720
rect 530 646 598 686
rect 530 612 547 646
rect 581 612 598 646
rect 530 571 598 612
rect 698 794 766 841
rect 698 760 715 794
rect 749 760 766 794
rect 698 720 766 760
rect 698 686 715 720
rect 749 686 766 720
rect 698 646 766 686
rect 698 612 715 646
rect 749 612 766 646
rect 698 571 766 612
rect 866 831 934 841
rect 866 797 883 831
rect 917 797 934 831
rect 866 757 934 797
rect 866 723 883 757
rect 917 723 934 757
rect 866 646 934 723
rect 866 612 883 646
rect 917 612 934 646
rect 866 571 934 612
rect 1034 794 1097 841
rect 1034 760 1051 794
rect 1085 760 1097 794
rect 1034 720 1097 760
rect 1034 686 1051 720
rect 1085 686 1097 720
rect 1034 646 1097 686
rect 1034 612 1051 646
rect 1085 612 1097 646
rect 1034 571 1097 612
<< mvndiffc >>
rect 43 168 77 202
rect 43 57 77 91
rect 379 131 413 165
rect 547 131 581 165
rect 547 57 581 91
rect 715 131 749 165
rect 1051 168 1085 202
rect 1051 57 1085 91
<< mvpdiffc >>
rect 43 760 77 794
rect 43 686 77 720
rect 43 612 77 646
rect 211 797 245 831
rect 211 686 245 720
rect 211 612 245 646
rect 379 760 413 794
rect 547 760 581 794
rect 547 686 581 720
rect 547 612 581 646
rect 715 760 749 794
rect 715 686 749 720
rect 715 612 749 646
rect 883 797 917 831
rect 883 723 917 757
rect 883 612 917 646
rect 1051 760 1085 794
rect 1051 686 1085 720
rect 1051 612 1085 646
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 598 841 698 867
rect 766 841 866 867
rect 934 841 1034 867
rect 94 424 194 571
rect 94 390 139 424
rect 173 390 194 424
rect 94 223 194 390
rect 262 350 362 571
rect 262 316 307 350
rect 341 316 362 350
rect 262 223 362 316
rect 430 424 530 571
rect 430 390 475 424
rect 509 390 530 424
rect 430 198 530 390
rect 598 424 698 571
rect 598 390 619 424
rect 653 390 698 424
rect 598 198 698 390
rect 766 350 866 571
rect 766 316 787 350
rect 821 316 866 350
rect 766 223 866 316
rect 934 424 1034 571
rect 934 390 955 424
rect 989 390 1034 424
rect 934 223 1034 390
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
rect 598 22 698 48
rect 766 22 866 48
rect 934 22 1034 48
<< polycont >>
rect 139 390 173 424
rect 307 316 341 350
rect 475 390 509 424
rect 619 390 653 424
rect 787 316 821 350
rect 955 390 989 424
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
rect 19 760 43 794
rect 43 720 77 760
rect 43 646 77 686
rect 43 575 77 612
rect 211 720 245 797
rect 355 760 379 794
rect 413 760 437 794
rect 523 760 547 794
rect 581 760 605 794
rect 691 760 715 794
rect 749 760 773 794
rect 379 686 413 760
rect 547 720 581 760
rect 211 646 245 686
rect 547 646 581 686
rect 715 720 749 760
rect 715 646 749 686
rect 211 575 245 612
rect 523 612 547 646
rect 581 612 605 646
rect 115 390 139 424
rect 173 390 197 424
rect 307 350 341 387
rect 307 242 341 316
rect 43 202 77 239
rect 43 91 77 168
rect 379 202 413 612
rect 547 575 581 612
rect 715 575 749 612
rect 883 757 917 797
rect 1027 760 1051 794
rect 1085 760 1109 794
rect 883 646 917 723
rect 883 575 917 612
rect 1051 720 1085 760
rect 1051 646 1085 686
rect 1051 575 1085 612
rect 475 424 509 461
rect 619 424 653 572
rect 509 390 619 424
rect 653 390 677 424
rect 931 390 955 424
rect 989 390 1013 424
rect 475 353 509 390
rect 619 353 653 390
rect 787 350 821 387
rect 787 279 821 316
rect 1051 202 1085 239
rect 379 165 413 168
rect 379 94 413 131
rect 547 165 581 202
rect 547 91 581 131
rect 715 165 749 168
rect 715 94 749 131
rect 19 57 43 91
rect 77 57 101 91
rect 17 34 126 57
rect 547 34 581 57
rect 1051 91 1085 168
rect 1051 34 1085 57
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
rect 67 760 77 794
rect 77 760 101 794
rect 379 760 413 794
rect 715 760 749 794
rect 379 612 413 646
rect 547 612 581 646
rect 139 390 173 424
rect 307 316 341 350
rect 1051 760 1085 794
rect 955 390 989 424
rect 787 316 821 350
rect 379 168 413 202
rect 715 168 749 202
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
rect 55 794 425 800
rect 55 760 67 794
rect 101 760 379 794
rect 413 760 425 794
rect 55 754 425 760
rect 703 794 1097 800
rect 703 760 715 794
rect 749 760 1051 794
rect 1085 760 1097 794
rect 703 754 1097 760
rect 367 646 593 652
rect 367 612 379 646
rect 413 612 547 646
rect 581 612 593 646
rect 367 606 593 612
rect 127 424 1001 430
rect 127 390 139 424
rect 173 390 955 424
rect 989 390 1001 424
rect 127 384 1001 390
rect 295 350 833 356
rect 295 316 307 350
rect 341 316 787 350
rect 821 316 833 350
rect 295 310 833 316
rect 367 202 761 208
rect 367 168 379 202
rect 413 168 715 202
rect 749 168 761 202
rect 367 162 761 168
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
flabel locali 307 242 341 276 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 115 390 139 424 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 475 390 509 424 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 0 -48 1152 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 840 1152 936 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 379 94 413 128 0 FreeSans 320 0 0 0 Y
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
