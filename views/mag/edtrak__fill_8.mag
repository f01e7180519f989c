magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2184 2028 2196
rect -1296 -914 2064 2184
rect -1260 -1308 2028 -914
<< nwell >>
rect -36 346 804 924
<< pwell >>
rect 0 48 34 82
<< locali >>
rect 0 905 768 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 511 905
rect 545 871 607 905
rect 641 871 703 905
rect 737 871 768 905
rect 0 854 768 871
rect 0 17 768 34
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -34 768 -17
<< viali >>
rect 31 871 65 905
rect 127 871 161 905
rect 223 871 257 905
rect 319 871 353 905
rect 415 871 449 905
rect 511 871 545 905
rect 607 871 641 905
rect 703 871 737 905
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
<< metal1 >>
rect 0 905 768 936
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 319 905
rect 353 871 415 905
rect 449 871 511 905
rect 545 871 607 905
rect 641 871 703 905
rect 737 871 768 905
rect 0 840 768 871
rect 0 17 768 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -48 768 -17
<< labels >>
flabel metal1 0 -48 768 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 0 840 768 936 0 FreeSans 320 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 888
string LEFclass CORE SPACER
string LEFsite edtrak_hv
string LEFsymmetry X Y
string MASKHINTS_HVI -36 0 804 924
string MASKHINTS_HVNTM -36 0 804 285
string MASKHINTS_NSDM 0 0 768 273
string MASKHINTS_PSDM 0 416 768 888
<< end >>
