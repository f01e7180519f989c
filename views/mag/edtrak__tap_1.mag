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
<< mvpsubdiff >>
rect 111 235 177 259
rect 111 201 127 235
rect 161 201 177 235
rect 111 177 177 201
<< mvnsubdiff >>
rect 111 763 177 787
rect 111 729 127 763
rect 161 729 177 763
rect 111 705 177 729
<< mvpsubdiffcont >>
rect 127 201 161 235
<< mvnsubdiffcont >>
rect 127 729 161 763
<< locali >>
rect 0 905 288 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 288 905
rect 0 854 288 871
rect 127 763 161 854
rect 127 713 161 729
rect 127 235 161 251
rect 127 34 161 201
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
flabel metal1 0 -48 288 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 840 288 936 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 888
string LEFclass CORE WELLTAP
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -66 0 354 924
string MASKHINTS_HVNTM -66 140 74 285 214 140 354 285 -66 0 354 140
string MASKHINTS_NSDM 0 152 86 273 202 152 288 273 0 0 288 152
string MASKHINTS_PSDM 0 812 288 888 0 680 86 812 202 680 288 812 0 416 288 680
<< end >>
