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
rect 94 48 194 198
<< mvpmos >>
rect 94 571 194 841
<< mvndiff >>
rect 31 165 94 198
rect 31 131 43 165
rect 77 131 94 165
rect 31 91 94 131
rect 31 57 43 91
rect 77 57 94 91
rect 31 48 94 57
rect 194 165 257 198
rect 194 131 211 165
rect 245 131 257 165
rect 194 48 257 131
<< mvpdiff >>
rect 31 831 94 841
rect 31 797 43 831
rect 77 797 94 831
rect 31 757 94 797
rect 31 723 43 757
rect 77 723 94 757
rect 31 571 94 723
rect 194 794 257 841
rect 194 760 211 794
rect 245 760 257 794
rect 194 720 257 760
rect 194 686 211 720
rect 245 686 257 720
rect 194 646 257 686
rect 194 612 211 646
rect 245 612 257 646
rect 194 571 257 612
<< mvndiffc >>
rect 43 131 77 165
rect 43 57 77 91
rect 211 131 245 165
<< mvpdiffc >>
rect 43 797 77 831
rect 43 723 77 757
rect 211 760 245 794
rect 211 686 245 720
rect 211 612 245 646
<< poly >>
rect 94 841 194 867
rect 94 387 194 571
rect 94 353 139 387
rect 173 353 194 387
rect 94 198 194 353
rect 94 22 194 48
<< polycont >>
rect 139 353 173 387
<< locali >>
rect 0 905 288 922
rect 0 871 31 905
rect 65 871 127 905
rect 161 871 223 905
rect 257 871 288 905
rect 0 854 288 871
rect 43 831 77 854
rect 43 757 77 797
rect 187 760 211 794
rect 245 760 269 794
rect 43 686 77 723
rect 211 720 245 760
rect 211 646 245 686
rect 67 612 211 646
rect 245 612 269 646
rect 139 387 173 424
rect 139 205 173 353
rect 43 165 77 202
rect 43 91 77 131
rect 211 165 245 612
rect 211 94 245 131
rect 43 34 77 57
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
flabel locali 139 353 173 387 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 0 -48 288 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 0 346 34 380 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 840 288 936 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 67 612 101 646 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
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
