magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2184 1740 2196
rect -1296 -914 1776 2184
rect -1260 -1308 1740 -914
<< nwell >>
rect -36 346 516 924
<< pwell >>
rect 0 48 34 82
<< mvnmos >>
rect 94 48 194 198
rect 262 48 362 198
<< mvpmos >>
rect 94 571 194 841
rect 262 571 362 841
<< mvndiff >>
rect 31 128 94 198
rect 31 94 43 128
rect 77 94 94 128
rect 31 48 94 94
rect 194 48 262 198
rect 362 165 425 198
rect 362 131 379 165
rect 413 131 425 165
rect 362 91 425 131
rect 362 57 379 91
rect 413 57 425 91
rect 362 48 425 57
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
rect 362 831 425 841
rect 362 797 379 831
rect 413 797 425 831
rect 362 757 425 797
rect 362 723 379 757
rect 413 723 425 757
rect 362 683 425 723
rect 362 649 379 683
rect 413 649 425 683
rect 362 571 425 649
<< mvndiffc >>
rect 43 94 77 128
rect 379 131 413 165
rect 379 57 413 91
<< mvpdiffc >>
rect 43 797 77 831
rect 43 686 77 720
rect 43 612 77 646
rect 211 760 245 794
rect 211 686 245 720
rect 211 612 245 646
rect 379 797 413 831
rect 379 723 413 757
rect 379 649 413 683
<< poly >>
rect 94 841 194 867
rect 262 841 362 867
rect 94 387 194 571
rect 94 353 115 387
rect 149 353 194 387
rect 94 198 194 353
rect 262 387 362 571
rect 262 353 283 387
rect 317 353 362 387
rect 262 198 362 353
rect 94 22 194 48
rect 262 22 362 48
<< polycont >>
rect 115 353 149 387
rect 283 353 317 387
<< locali >>
rect 0 905 480 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 480 905
rect 0 854 480 871
rect 17 831 126 854
rect 330 831 462 854
rect 19 797 43 831
rect 77 797 101 831
rect 355 797 379 831
rect 413 797 437 831
rect 43 720 77 797
rect 187 760 211 794
rect 245 760 269 794
rect 43 646 77 686
rect 211 720 245 760
rect 211 646 245 686
rect 43 575 77 612
rect 187 612 211 646
rect 187 575 245 612
rect 379 757 413 797
rect 379 683 413 723
rect 379 575 413 649
rect 115 387 149 424
rect 115 316 149 353
rect 187 128 221 575
rect 283 387 317 424
rect 283 242 317 353
rect 19 94 43 128
rect 77 94 221 128
rect 379 165 413 202
rect 379 91 413 131
rect 379 34 413 57
rect 0 17 480 34
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -34 480 -17
<< viali >>
rect 31 871 65 905
rect 127 871 161 905
rect 223 871 257 905
rect 319 871 353 905
rect 415 871 449 905
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
<< metal1 >>
rect 0 905 480 936
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 480 905
rect 0 840 480 871
rect 0 17 480 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -48 480 -17
<< labels >>
flabel locali 115 353 149 387 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 283 353 317 387 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 0 -48 480 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 840 480 936 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 19 94 53 128 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 888
string LEFclass CORE
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 516 924
string MASKHINTS_HVNTM -36 0 516 285
string MASKHINTS_NSDM 0 0 480 273
string MASKHINTS_PSDM 0 416 480 888
<< end >>
