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
rect 94 48 194 248
rect 262 48 362 248
rect 430 48 530 248
rect 598 48 698 248
<< mvpmos >>
rect 94 481 194 841
rect 262 481 362 841
rect 430 481 530 841
rect 598 481 698 841
<< mvndiff >>
rect 31 239 94 248
rect 31 205 43 239
rect 77 205 94 239
rect 31 165 94 205
rect 31 131 43 165
rect 77 131 94 165
rect 31 48 94 131
rect 194 239 262 248
rect 194 205 211 239
rect 245 205 262 239
rect 194 165 262 205
rect 194 131 211 165
rect 245 131 262 165
rect 194 91 262 131
rect 194 57 211 91
rect 245 57 262 91
rect 194 48 262 57
rect 362 239 430 248
rect 362 205 379 239
rect 413 205 430 239
rect 362 165 430 205
rect 362 131 379 165
rect 413 131 430 165
rect 362 48 430 131
rect 530 239 598 248
rect 530 205 547 239
rect 581 205 598 239
rect 530 165 598 205
rect 530 131 547 165
rect 581 131 598 165
rect 530 91 598 131
rect 530 57 547 91
rect 581 57 598 91
rect 530 48 598 57
rect 698 239 761 248
rect 698 205 715 239
rect 749 205 761 239
rect 698 165 761 205
rect 698 131 715 165
rect 749 131 761 165
rect 698 48 761 131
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
rect 31 535 94 575
rect 31 501 43 535
rect 77 501 94 535
rect 31 481 94 501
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
rect 194 481 262 501
rect 362 757 430 841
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
rect 530 831 598 841
rect 530 797 547 831
rect 581 797 598 831
rect 530 757 598 797
rect 530 723 547 757
rect 581 723 598 757
rect 530 683 598 723
rect 530 649 547 683
rect 581 649 598 683
rect 530 609 598 649
rect 530 575 547 609
rect 581 575 598 609
rect 530 535 598 575
rect 530 501 547 535
rect 581 501 598 535
rect 530 481 598 501
rect 698 794 761 841
rect 698 760 715 794
rect 749 760 761 794
rect 698 683 761 760
rect 698 649 715 683
rect 749 649 761 683
rect 698 609 761 649
rect 698 575 715 609
rect 749 575 761 609
rect 698 535 761 575
rect 698 501 715 535
rect 749 501 761 535
rect 698 481 761 501
<< mvndiffc >>
rect 43 205 77 239
rect 43 131 77 165
rect 211 205 245 239
rect 211 131 245 165
rect 211 57 245 91
rect 379 205 413 239
rect 379 131 413 165
rect 547 205 581 239
rect 547 131 581 165
rect 547 57 581 91
rect 715 205 749 239
rect 715 131 749 165
<< mvpdiffc >>
rect 43 723 77 757
rect 43 649 77 683
rect 43 575 77 609
rect 43 501 77 535
rect 211 797 245 831
rect 211 723 245 757
rect 211 649 245 683
rect 211 575 245 609
rect 211 501 245 535
rect 379 723 413 757
rect 379 649 413 683
rect 379 575 413 609
rect 379 501 413 535
rect 547 797 581 831
rect 547 723 581 757
rect 547 649 581 683
rect 547 575 581 609
rect 547 501 581 535
rect 715 760 749 794
rect 715 649 749 683
rect 715 575 749 609
rect 715 501 749 535
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 430 841 530 867
rect 598 841 698 867
rect 94 424 194 481
rect 94 390 139 424
rect 173 390 194 424
rect 94 248 194 390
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
rect 598 350 698 481
rect 598 316 619 350
rect 653 316 698 350
rect 598 248 698 316
rect 94 22 194 48
rect 262 22 362 48
rect 430 22 530 48
rect 598 22 698 48
<< polycont >>
rect 139 390 173 424
rect 307 390 341 424
rect 283 316 317 350
rect 451 390 485 424
rect 475 316 509 350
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
rect 211 831 245 854
rect 498 831 630 854
rect 523 797 547 831
rect 581 797 605 831
rect 43 757 77 794
rect 43 683 77 723
rect 43 609 77 649
rect 43 535 77 575
rect 43 276 77 501
rect 211 757 245 797
rect 211 683 245 723
rect 211 609 245 649
rect 211 535 245 575
rect 211 464 245 501
rect 379 757 413 794
rect 379 683 413 723
rect 379 609 413 649
rect 379 535 413 575
rect 307 424 341 461
rect 115 390 139 424
rect 173 390 197 424
rect 139 279 173 390
rect 307 353 341 390
rect 273 350 341 353
rect 259 316 283 350
rect 317 316 341 350
rect 283 276 317 316
rect 43 242 67 276
rect 43 239 101 242
rect 19 205 43 239
rect 77 205 101 239
rect 211 239 245 276
rect 379 276 413 501
rect 547 757 581 797
rect 691 760 715 794
rect 749 760 773 794
rect 547 683 581 723
rect 547 609 581 649
rect 547 535 581 575
rect 715 683 749 760
rect 715 609 749 649
rect 715 535 749 575
rect 691 501 715 535
rect 749 501 773 535
rect 547 464 581 501
rect 451 424 485 461
rect 451 353 485 390
rect 451 350 519 353
rect 619 350 653 387
rect 451 316 475 350
rect 509 316 533 350
rect 619 279 653 316
rect 715 276 749 501
rect 379 239 413 242
rect 547 239 581 276
rect 715 239 749 242
rect 355 205 379 239
rect 413 205 437 239
rect 691 205 715 239
rect 749 205 773 239
rect 43 165 77 205
rect 43 94 77 131
rect 211 165 245 205
rect 211 91 245 131
rect 379 165 413 205
rect 379 94 413 131
rect 547 165 581 205
rect 547 91 581 131
rect 715 165 749 205
rect 715 94 749 131
rect 523 57 547 91
rect 581 57 605 91
rect 211 34 245 57
rect 498 34 630 57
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
rect 307 390 341 424
rect 67 242 101 276
rect 283 242 317 276
rect 451 390 485 424
rect 475 316 509 350
rect 619 316 653 350
rect 379 242 413 276
rect 715 242 749 276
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
rect 295 424 497 430
rect 295 390 307 424
rect 341 390 451 424
rect 485 390 497 424
rect 295 384 497 390
rect 463 350 665 356
rect 463 316 475 350
rect 509 316 619 350
rect 653 316 665 350
rect 463 310 665 316
rect 55 276 329 282
rect 55 242 67 276
rect 101 242 283 276
rect 317 242 329 276
rect 55 236 329 242
rect 367 276 761 282
rect 367 242 379 276
rect 413 242 715 276
rect 749 242 761 276
rect 367 236 761 242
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
flabel locali 139 390 173 424 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 864 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 840 864 936 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 379 94 413 128 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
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
