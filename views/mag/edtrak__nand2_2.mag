magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2184 2124 2196
rect -1296 -914 2160 2184
rect -1260 -1308 2124 -914
<< nwell >>
rect -36 346 900 924
<< pwell >>
rect 0 48 34 82
<< mvnmos >>
rect 94 48 194 198
rect 262 48 362 198
rect 430 48 530 198
rect 598 48 698 198
<< mvpmos >>
rect 94 571 194 841
rect 262 571 362 841
rect 430 571 530 841
rect 598 571 698 841
<< mvndiff >>
rect 31 165 94 198
rect 31 131 43 165
rect 77 131 94 165
rect 31 91 94 131
rect 31 57 43 91
rect 77 57 94 91
rect 31 48 94 57
rect 194 48 262 198
rect 362 165 430 198
rect 362 131 379 165
rect 413 131 430 165
rect 362 48 430 131
rect 530 48 598 198
rect 698 165 761 198
rect 698 131 715 165
rect 749 131 761 165
rect 698 91 761 131
rect 698 57 715 91
rect 749 57 761 91
rect 698 48 761 57
<< mvpdiff >>
rect 31 831 94 841
rect 31 797 43 831
rect 77 797 94 831
rect 31 757 94 797
rect 31 723 43 757
rect 77 723 94 757
rect 31 646 94 723
rect 31 612 43 646
rect 77 612 94 646
rect 31 571 94 612
rect 194 794 262 841
rect 194 760 211 794
rect 245 760 262 794
rect 194 720 262 760
rect 194 686 211 720
rect 245 686 262 720
rect 194 646 262 686
rect 194 612 211 646
rect 245 612 262 646
rect 194 571 262 612
rect 362 831 430 841
rect 362 797 379 831
rect 413 797 430 831
rect 362 757 430 797
rect 362 723 379 757
rect 413 723 430 757
rect 362 683 430 723
rect 362 649 379 683
rect 413 649 430 683
rect 362 571 430 649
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
rect 698 831 761 841
rect 698 797 715 831
rect 749 797 761 831
rect 698 757 761 797
rect 698 723 715 757
rect 749 723 761 757
rect 698 646 761 723
rect 698 612 715 646
rect 749 612 761 646
rect 698 571 761 612
<< mvndiffc >>
rect 43 131 77 165
rect 43 57 77 91
rect 379 131 413 165
rect 715 131 749 165
rect 715 57 749 91
<< mvpdiffc >>
rect 43 797 77 831
rect 43 723 77 757
rect 43 612 77 646
rect 211 760 245 794
rect 211 686 245 720
rect 211 612 245 646
rect 379 797 413 831
rect 379 723 413 757
rect 379 649 413 683
rect 547 760 581 794
rect 547 686 581 720
rect 547 612 581 646
rect 715 797 749 831
rect 715 723 749 757
rect 715 612 749 646
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 598 841 698 867
rect 94 350 194 571
rect 94 316 139 350
rect 173 316 194 350
rect 94 198 194 316
rect 262 387 362 571
rect 262 353 307 387
rect 341 353 362 387
rect 262 198 362 353
rect 430 387 530 571
rect 430 353 451 387
rect 485 353 530 387
rect 430 198 530 353
rect 598 350 698 571
rect 598 316 619 350
rect 653 316 698 350
rect 598 198 698 316
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
rect 598 22 698 48
<< polycont >>
rect 139 316 173 350
rect 307 353 341 387
rect 451 353 485 387
rect 619 316 653 350
<< locali >>
rect 0 905 864 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 511 905
rect 545 871 607 905
rect 641 871 703 905
rect 737 871 799 905
rect 833 871 864 905
rect 0 854 864 871
rect 43 831 77 854
rect 43 757 77 797
rect 379 831 413 854
rect 666 831 798 854
rect 691 797 715 831
rect 749 797 773 831
rect 187 760 211 794
rect 245 760 269 794
rect 43 646 77 723
rect 211 720 245 760
rect 211 646 245 686
rect 379 757 413 797
rect 523 760 547 794
rect 581 760 605 794
rect 379 683 413 723
rect 187 612 211 646
rect 245 612 269 646
rect 43 575 77 612
rect 139 350 173 387
rect 139 279 173 316
rect 43 165 77 202
rect 211 165 245 612
rect 379 575 413 649
rect 547 720 581 760
rect 547 646 581 686
rect 547 575 581 612
rect 715 757 749 797
rect 715 646 749 723
rect 715 575 749 612
rect 331 390 485 424
rect 297 387 485 390
rect 283 353 307 387
rect 341 353 451 387
rect 485 353 509 387
rect 451 316 485 353
rect 595 316 619 350
rect 653 316 677 350
rect 715 165 749 202
rect 211 131 379 165
rect 413 131 437 165
rect 43 91 77 131
rect 715 91 749 131
rect 19 57 43 91
rect 77 57 101 91
rect 17 34 126 57
rect 715 34 749 57
rect 0 17 864 34
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 864 17
rect 0 -34 864 -17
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
rect 211 760 245 794
rect 547 760 581 794
rect 139 316 173 350
rect 619 316 653 350
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
<< metal1 >>
rect 0 905 864 936
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 511 905
rect 545 871 607 905
rect 641 871 703 905
rect 737 871 799 905
rect 833 871 864 905
rect 0 840 864 871
rect 199 794 593 800
rect 199 760 211 794
rect 245 760 547 794
rect 581 760 593 794
rect 199 754 593 760
rect 127 350 665 356
rect 127 316 139 350
rect 173 316 619 350
rect 653 316 665 350
rect 127 310 665 316
rect 0 17 864 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 864 17
rect 0 -48 864 -17
<< labels >>
flabel locali 307 353 341 387 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 595 316 619 350 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 0 -48 864 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 840 864 936 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 187 612 221 646 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 864 888
string LEFclass CORE
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 900 924
string MASKHINTS_HVNTM -36 0 900 285
string MASKHINTS_NSDM 0 0 864 273
string MASKHINTS_PSDM 0 416 864 888
<< end >>
