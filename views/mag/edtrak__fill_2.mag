magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2184 1452 2196
rect -1296 -914 1488 2184
rect -1260 -1308 1452 -914
<< nwell >>
rect -36 346 228 924
<< pwell >>
rect 0 48 34 82
<< locali >>
rect 0 905 192 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 192 905
rect 0 854 192 871
rect 0 17 192 34
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 0 -34 192 -17
<< viali >>
rect 31 871 65 905
rect 127 871 161 905
rect 31 -17 65 17
rect 127 -17 161 17
<< metal1 >>
rect 0 905 192 936
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 192 905
rect 0 840 192 871
rect 0 17 192 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 0 -48 192 -17
<< labels >>
flabel metal1 0 -48 192 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 0 840 192 936 0 FreeSans 320 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 888
string LEFclass CORE SPACER
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 228 924
string MASKHINTS_HVNTM -36 0 228 285
string MASKHINTS_NSDM 0 0 192 273
string MASKHINTS_PSDM 0 416 192 888
<< end >>
