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
<< mvpsubdiff >>
rect 177 235 303 259
rect 177 201 223 235
rect 257 201 303 235
rect 177 177 303 201
<< mvnsubdiff >>
rect 177 763 303 787
rect 177 729 223 763
rect 257 729 303 763
rect 177 705 303 729
<< mvpsubdiffcont >>
rect 223 201 257 235
<< mvnsubdiffcont >>
rect 223 729 257 763
<< locali >>
rect 0 905 480 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 480 905
rect 0 854 480 871
rect 223 763 257 854
rect 223 713 257 729
rect 223 235 257 251
rect 223 34 257 201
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
flabel metal1 0 -48 480 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 840 480 936 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 888
string LEFclass CORE WELLTAP
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 516 924
string MASKHINTS_HVNTM -36 140 140 285 340 140 516 285 -36 0 516 140
string MASKHINTS_NSDM 0 152 152 273 328 152 480 273 0 0 480 152
string MASKHINTS_PSDM 0 812 480 888 0 680 152 812 328 680 480 812 0 416 480 680
<< end >>
