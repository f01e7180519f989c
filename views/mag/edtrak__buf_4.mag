magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2184 2220 2196
rect -1296 -914 2256 2184
rect -1260 -1308 2220 -914
<< nwell >>
rect -36 346 996 924
<< pwell >>
rect 0 48 34 82
<< mvnmos >>
rect 94 48 194 236
rect 262 48 362 236
rect 430 48 530 248
rect 598 48 698 248
rect 766 48 866 248
<< mvpmos >>
rect 94 503 194 841
rect 262 503 362 841
rect 430 481 530 841
rect 598 481 698 841
rect 766 481 866 841
<< mvndiff >>
rect 380 236 430 248
rect 31 165 94 236
rect 31 131 43 165
rect 77 131 94 165
rect 31 91 94 131
rect 31 57 43 91
rect 77 57 94 91
rect 31 48 94 57
rect 194 202 262 236
rect 194 168 211 202
rect 245 168 262 202
rect 194 48 262 168
rect 362 165 430 236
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
rect 866 239 929 248
rect 866 205 883 239
rect 917 205 929 239
rect 866 165 929 205
rect 866 131 883 165
rect 917 131 929 165
rect 866 48 929 131
<< mvpdiff >>
rect 31 831 94 841
rect 31 797 43 831
rect 77 797 94 831
rect 31 720 94 797
rect 31 686 43 720
rect 77 686 94 720
rect 31 646 94 686
rect 31 612 43 646
rect 77 612 94 646
rect 31 572 94 612
rect 31 538 43 572
rect 77 538 94 572
rect 31 503 94 538
rect 194 757 262 841
rect 194 723 211 757
rect 245 723 262 757
rect 194 683 262 723
rect 194 649 211 683
rect 245 649 262 683
rect 194 572 262 649
rect 194 538 211 572
rect 245 538 262 572
rect 194 503 262 538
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
rect 362 503 430 575
rect 380 481 430 503
rect 530 794 598 841
rect 530 760 547 794
rect 581 760 598 794
rect 530 683 598 760
rect 530 649 547 683
rect 581 649 598 683
rect 530 609 598 649
rect 530 575 547 609
rect 581 575 598 609
rect 530 535 598 575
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
rect 866 757 929 841
rect 866 723 883 757
rect 917 723 929 757
rect 866 683 929 723
rect 866 649 883 683
rect 917 649 929 683
rect 866 609 929 649
rect 866 575 883 609
rect 917 575 929 609
rect 866 535 929 575
rect 866 501 883 535
rect 917 501 929 535
rect 866 481 929 501
<< mvndiffc >>
rect 43 131 77 165
rect 43 57 77 91
rect 211 168 245 202
rect 379 131 413 165
rect 379 57 413 91
rect 547 205 581 239
rect 547 131 581 165
rect 715 205 749 239
rect 715 131 749 165
rect 715 57 749 91
rect 883 205 917 239
rect 883 131 917 165
<< mvpdiffc >>
rect 43 797 77 831
rect 43 686 77 720
rect 43 612 77 646
rect 43 538 77 572
rect 211 723 245 757
rect 211 649 245 683
rect 211 538 245 572
rect 379 797 413 831
rect 379 723 413 757
rect 379 649 413 683
rect 379 575 413 609
rect 547 760 581 794
rect 547 649 581 683
rect 547 575 581 609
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
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 598 841 698 867
rect 766 841 866 867
rect 94 350 194 503
rect 94 316 139 350
rect 173 316 194 350
rect 94 236 194 316
rect 262 350 362 503
rect 262 316 283 350
rect 317 316 362 350
rect 262 236 362 316
rect 430 424 530 481
rect 430 390 475 424
rect 509 390 530 424
rect 430 350 530 390
rect 430 316 451 350
rect 485 316 530 350
rect 430 248 530 316
rect 598 424 698 481
rect 598 390 619 424
rect 653 390 698 424
rect 598 350 698 390
rect 598 316 643 350
rect 677 316 698 350
rect 598 248 698 316
rect 766 350 866 481
rect 766 316 787 350
rect 821 316 866 350
rect 766 248 866 316
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
rect 598 22 698 48
rect 766 22 866 48
<< polycont >>
rect 139 316 173 350
rect 283 316 317 350
rect 475 390 509 424
rect 451 316 485 350
rect 619 390 653 424
rect 643 316 677 350
rect 787 316 821 350
<< locali >>
rect 0 905 960 922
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
rect 929 871 960 905
rect 0 854 960 871
rect 43 831 77 854
rect 43 720 77 797
rect 379 831 413 854
rect 43 646 77 686
rect 43 572 77 612
rect 43 501 77 538
rect 211 757 245 794
rect 211 683 245 723
rect 211 572 245 649
rect 379 757 413 797
rect 715 831 749 854
rect 523 760 547 794
rect 581 760 605 794
rect 379 683 413 723
rect 379 609 413 649
rect 379 538 413 575
rect 547 683 581 760
rect 547 609 581 649
rect 139 350 173 387
rect 139 279 173 316
rect 43 165 77 239
rect 211 202 245 538
rect 547 535 581 575
rect 715 757 749 797
rect 715 683 749 723
rect 715 609 749 649
rect 715 535 749 575
rect 523 501 547 535
rect 581 501 605 535
rect 475 424 509 461
rect 283 350 317 387
rect 475 353 509 390
rect 441 350 509 353
rect 427 316 451 350
rect 485 316 509 350
rect 283 279 317 316
rect 451 202 485 316
rect 547 276 581 501
rect 715 464 749 501
rect 883 757 917 794
rect 883 683 917 723
rect 883 609 917 649
rect 883 535 917 575
rect 619 424 653 461
rect 619 387 653 390
rect 619 353 677 387
rect 643 350 677 353
rect 643 279 677 316
rect 787 350 821 387
rect 787 279 821 316
rect 883 276 917 501
rect 547 239 581 242
rect 715 239 749 276
rect 523 205 547 239
rect 581 205 605 239
rect 893 242 917 276
rect 859 239 917 242
rect 859 205 883 239
rect 917 205 941 239
rect 187 168 211 202
rect 245 168 269 202
rect 43 91 77 131
rect 211 94 245 168
rect 379 165 413 202
rect 43 34 77 57
rect 379 91 413 131
rect 547 165 581 205
rect 547 94 581 131
rect 715 165 749 205
rect 379 34 413 57
rect 715 91 749 131
rect 883 165 917 205
rect 883 94 917 131
rect 715 34 749 57
rect 0 17 960 34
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
rect 929 -17 960 17
rect 0 -34 960 -17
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
rect 139 316 173 350
rect 475 390 509 424
rect 283 316 317 350
rect 619 390 653 424
rect 643 316 677 350
rect 787 316 821 350
rect 547 242 581 276
rect 859 242 893 276
rect 211 168 245 202
rect 451 168 485 202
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
<< metal1 >>
rect 0 905 960 936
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
rect 929 871 960 905
rect 0 840 960 871
rect 463 424 665 430
rect 463 390 475 424
rect 509 390 619 424
rect 653 390 665 424
rect 463 384 665 390
rect 127 350 329 356
rect 127 316 139 350
rect 173 316 283 350
rect 317 316 329 350
rect 127 310 329 316
rect 631 350 833 356
rect 631 316 643 350
rect 677 316 787 350
rect 821 316 833 350
rect 631 310 833 316
rect 535 276 905 282
rect 535 242 547 276
rect 581 242 859 276
rect 893 242 905 276
rect 535 236 905 242
rect 199 202 497 208
rect 199 168 211 202
rect 245 168 451 202
rect 485 168 497 202
rect 199 162 497 168
rect 0 17 960 48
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
rect 929 -17 960 17
rect 0 -48 960 -17
<< labels >>
flabel locali 139 279 173 313 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 960 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 840 960 936 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 523 760 557 794 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 888
string LEFclass CORE
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 996 924
string MASKHINTS_HVNTM -36 0 996 285
string MASKHINTS_NSDM 0 0 960 273
string MASKHINTS_PSDM 0 416 960 888
<< end >>
