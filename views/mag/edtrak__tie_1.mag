magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2184 1548 2196
rect -1296 -914 1584 2184
rect -1260 -1308 1548 -914
<< nwell >>
rect -36 346 324 924
<< pwell >>
rect 0 48 34 82
<< mvnmos >>
rect 94 48 194 148
<< mvpmos >>
rect 94 741 194 841
<< mvndiff >>
rect 31 128 94 148
rect 31 94 43 128
rect 77 94 94 128
rect 31 48 94 94
rect 194 91 257 148
rect 194 57 211 91
rect 245 57 257 91
rect 194 48 257 57
<< mvpdiff >>
rect 31 831 94 841
rect 31 797 43 831
rect 77 797 94 831
rect 31 741 94 797
rect 194 794 257 841
rect 194 760 211 794
rect 245 760 257 794
rect 194 741 257 760
<< mvndiffc >>
rect 43 94 77 128
rect 211 57 245 91
<< mvpdiffc >>
rect 43 797 77 831
rect 211 760 245 794
<< poly >>
rect 94 841 194 867
rect 94 646 194 741
rect 94 612 139 646
rect 173 612 194 646
rect 94 535 194 612
rect 94 501 115 535
rect 149 501 194 535
rect 94 491 194 501
rect 94 387 194 397
rect 94 353 139 387
rect 173 353 194 387
rect 94 276 194 353
rect 94 242 139 276
rect 173 242 194 276
rect 94 148 194 242
rect 94 22 194 48
<< polycont >>
rect 139 612 173 646
rect 115 501 149 535
rect 139 353 173 387
rect 139 242 173 276
<< locali >>
rect 0 905 288 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 288 905
rect 0 854 288 871
rect 43 831 77 854
rect 43 760 77 797
rect 187 760 211 794
rect 245 760 269 794
rect 211 723 269 760
rect 115 612 139 646
rect 173 612 197 646
rect 139 538 173 612
rect 105 535 173 538
rect 91 501 115 535
rect 149 501 173 535
rect 91 498 125 501
rect 235 498 269 723
rect 67 464 125 498
rect 211 464 269 498
rect 67 461 101 464
rect 211 461 245 464
rect 43 427 101 461
rect 187 427 245 461
rect 43 424 77 427
rect 187 424 221 427
rect 19 390 77 424
rect 139 390 221 424
rect 19 165 53 390
rect 139 387 197 390
rect 173 353 197 387
rect 139 276 173 353
rect 139 205 173 242
rect 19 128 77 165
rect 19 94 43 128
rect 77 94 101 128
rect 187 57 211 91
rect 245 57 269 91
rect 162 34 271 57
rect 0 17 288 34
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -34 288 -17
<< viali >>
rect 31 871 65 905
rect 127 871 161 905
rect 223 871 257 905
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
<< metal1 >>
rect 0 905 288 936
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 288 905
rect 0 840 288 871
rect 0 17 288 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -48 288 -17
<< labels >>
flabel locali 139 242 173 276 0 FreeSans 320 0 0 0 HI
port 1 nsew signal output
flabel locali 115 501 149 535 0 FreeSans 320 0 0 0 LO
port 2 nsew signal output
flabel metal1 0 -48 288 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 840 288 936 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 888
string LEFclass CORE
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 324 924
string MASKHINTS_HVNTM -36 0 324 285
string MASKHINTS_NSDM 0 0 288 273
string MASKHINTS_PSDM 0 416 288 888
<< end >>
