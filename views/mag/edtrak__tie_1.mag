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
rect 194 128 257 148
rect 194 94 211 128
rect 245 94 257 128
rect 194 48 257 94
<< mvpdiff >>
rect 31 794 94 841
rect 31 760 43 794
rect 77 760 94 794
rect 31 741 94 760
rect 194 831 257 841
rect 194 797 211 831
rect 245 797 257 831
rect 194 741 257 797
<< mvndiffc >>
rect 43 94 77 128
rect 211 94 245 128
<< mvpdiffc >>
rect 43 760 77 794
rect 211 797 245 831
<< poly >>
rect 94 841 194 867
rect 94 535 194 741
rect 94 501 139 535
rect 173 501 194 535
rect 94 491 194 501
rect 94 387 194 397
rect 94 353 115 387
rect 149 353 194 387
rect 94 148 194 353
rect 94 22 194 48
<< polycont >>
rect 139 501 173 535
rect 115 353 149 387
<< locali >>
rect 0 905 288 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 288 905
rect 0 854 288 871
rect 187 831 269 854
rect 187 797 211 831
rect 245 797 269 831
rect 19 760 43 794
rect 77 760 101 794
rect 19 723 77 760
rect 19 498 53 723
rect 139 535 173 572
rect 173 501 197 535
rect 139 498 197 501
rect 19 464 77 498
rect 139 464 221 498
rect 43 461 77 464
rect 173 461 221 464
rect 43 427 101 461
rect 187 427 245 461
rect 67 424 115 427
rect 211 424 245 427
rect 67 390 149 424
rect 211 390 269 424
rect 91 387 149 390
rect 91 353 115 387
rect 115 316 149 353
rect 235 165 269 390
rect 211 128 269 165
rect 19 94 43 128
rect 77 91 125 128
rect 187 94 211 128
rect 245 94 269 128
rect 91 34 125 91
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
flabel locali 115 353 149 387 0 FreeSans 320 0 0 0 HI
port 1 nsew signal output
flabel locali 139 501 173 535 0 FreeSans 320 0 0 0 LO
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
