magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 2690 3372 3084
rect -1296 -408 3408 2690
rect -1260 -914 3408 -408
rect -1260 -1308 3372 -914
<< nwell >>
rect -36 852 2148 1430
rect 444 240 797 452
rect 1197 346 2148 852
<< pwell >>
rect 0 48 34 82
<< nmos >>
rect 674 54 704 138
<< mvnmos >>
rect 1150 1578 1250 1728
rect 1318 1578 1418 1728
rect 1342 48 1442 198
rect 1510 48 1610 198
rect 1678 48 1778 198
rect 1846 48 1946 198
<< mvpmos >>
rect 1150 935 1250 1205
rect 1318 935 1418 1205
rect 1342 741 1442 841
rect 1510 741 1610 841
rect 1678 741 1778 841
rect 1846 741 1946 841
<< pmoshvt >>
rect 674 306 704 416
<< ndiff >>
rect 617 118 674 138
rect 617 84 629 118
rect 663 84 674 118
rect 617 54 674 84
rect 704 118 761 138
rect 704 84 715 118
rect 749 84 761 118
rect 704 54 761 84
<< pdiff >>
rect 617 378 674 416
rect 617 344 629 378
rect 663 344 674 378
rect 617 306 674 344
rect 704 378 761 416
rect 704 344 715 378
rect 749 344 761 378
rect 704 306 761 344
<< mvndiff >>
rect 1087 1645 1150 1728
rect 1087 1611 1099 1645
rect 1133 1611 1150 1645
rect 1087 1578 1150 1611
rect 1250 1719 1318 1728
rect 1250 1685 1267 1719
rect 1301 1685 1318 1719
rect 1250 1645 1318 1685
rect 1250 1611 1267 1645
rect 1301 1611 1318 1645
rect 1250 1578 1318 1611
rect 1418 1645 1481 1728
rect 1418 1611 1435 1645
rect 1469 1611 1481 1645
rect 1418 1578 1481 1611
rect 1279 165 1342 198
rect 1279 131 1291 165
rect 1325 131 1342 165
rect 1279 91 1342 131
rect 1279 57 1291 91
rect 1325 57 1342 91
rect 1279 48 1342 57
rect 1442 165 1510 198
rect 1442 131 1459 165
rect 1493 131 1510 165
rect 1442 48 1510 131
rect 1610 91 1678 198
rect 1610 57 1627 91
rect 1661 57 1678 91
rect 1610 48 1678 57
rect 1778 165 1846 198
rect 1778 131 1795 165
rect 1829 131 1846 165
rect 1778 48 1846 131
rect 1946 165 2009 198
rect 1946 131 1963 165
rect 1997 131 2009 165
rect 1946 91 2009 131
rect 1946 57 1963 91
rect 1997 57 2009 91
rect 1946 48 2009 57
<< mvpdiff >>
rect 1087 1164 1150 1205
rect 1087 1130 1099 1164
rect 1133 1130 1150 1164
rect 1087 1053 1150 1130
rect 1087 1019 1099 1053
rect 1133 1019 1150 1053
rect 1087 935 1150 1019
rect 1250 1164 1318 1205
rect 1250 1130 1267 1164
rect 1301 1130 1318 1164
rect 1250 1090 1318 1130
rect 1250 1056 1267 1090
rect 1301 1056 1318 1090
rect 1250 979 1318 1056
rect 1250 945 1267 979
rect 1301 945 1318 979
rect 1250 935 1318 945
rect 1418 1164 1481 1205
rect 1418 1130 1435 1164
rect 1469 1130 1481 1164
rect 1418 1090 1481 1130
rect 1418 1056 1435 1090
rect 1469 1056 1481 1090
rect 1418 1016 1481 1056
rect 1418 982 1435 1016
rect 1469 982 1481 1016
rect 1418 935 1481 982
rect 1279 794 1342 841
rect 1279 760 1291 794
rect 1325 760 1342 794
rect 1279 741 1342 760
rect 1442 741 1510 841
rect 1610 831 1678 841
rect 1610 797 1627 831
rect 1661 797 1678 831
rect 1610 741 1678 797
rect 1778 741 1846 841
rect 1946 794 2009 841
rect 1946 760 1963 794
rect 1997 760 2009 794
rect 1946 741 2009 760
<< ndiffc >>
rect 629 84 663 118
rect 715 84 749 118
<< pdiffc >>
rect 629 344 663 378
rect 715 344 749 378
<< mvndiffc >>
rect 1099 1611 1133 1645
rect 1267 1685 1301 1719
rect 1267 1611 1301 1645
rect 1435 1611 1469 1645
rect 1291 131 1325 165
rect 1291 57 1325 91
rect 1459 131 1493 165
rect 1627 57 1661 91
rect 1795 131 1829 165
rect 1963 131 1997 165
rect 1963 57 1997 91
<< mvpdiffc >>
rect 1099 1130 1133 1164
rect 1099 1019 1133 1053
rect 1267 1130 1301 1164
rect 1267 1056 1301 1090
rect 1267 945 1301 979
rect 1435 1130 1469 1164
rect 1435 1056 1469 1090
rect 1435 982 1469 1016
rect 1291 760 1325 794
rect 1627 797 1661 831
rect 1963 760 1997 794
<< nsubdiff >>
rect 481 361 563 391
rect 481 327 505 361
rect 539 327 563 361
rect 481 298 563 327
<< nsubdiffcont >>
rect 505 327 539 361
<< poly >>
rect 1150 1728 1250 1754
rect 1318 1728 1418 1754
rect 1150 1205 1250 1578
rect 1318 1386 1418 1578
rect 1318 1352 1339 1386
rect 1373 1352 1418 1386
rect 1318 1205 1418 1352
rect 1150 498 1250 935
rect 1318 909 1418 935
rect 1342 841 1442 867
rect 1510 841 1610 867
rect 1678 841 1778 867
rect 1846 841 1946 867
rect 1342 646 1442 741
rect 1342 612 1387 646
rect 1421 612 1442 646
rect 1342 572 1442 612
rect 1342 538 1363 572
rect 1397 538 1442 572
rect 1342 528 1442 538
rect 1510 646 1610 741
rect 1510 612 1531 646
rect 1565 612 1610 646
rect 1510 572 1610 612
rect 1510 538 1555 572
rect 1589 538 1610 572
rect 1510 528 1610 538
rect 1678 646 1778 741
rect 1678 612 1723 646
rect 1757 612 1778 646
rect 1678 572 1778 612
rect 1846 646 1946 741
rect 1846 612 1867 646
rect 1901 612 1946 646
rect 1846 602 1946 612
rect 1678 538 1699 572
rect 1733 538 1778 572
rect 1678 528 1778 538
rect 1150 464 1195 498
rect 1229 464 1250 498
rect 674 416 704 442
rect 674 212 704 306
rect 1150 226 1250 464
rect 1342 350 1442 360
rect 1342 316 1387 350
rect 1421 316 1442 350
rect 1342 276 1442 316
rect 1342 242 1363 276
rect 1397 242 1442 276
rect 507 202 704 212
rect 507 168 523 202
rect 557 168 704 202
rect 1342 198 1442 242
rect 1510 350 1610 360
rect 1510 316 1531 350
rect 1565 316 1610 350
rect 1510 198 1610 316
rect 1678 276 1778 286
rect 1678 242 1723 276
rect 1757 242 1778 276
rect 1678 198 1778 242
rect 1846 276 1946 286
rect 1846 242 1867 276
rect 1901 242 1946 276
rect 1846 198 1946 242
rect 507 158 704 168
rect 674 138 704 158
rect 674 28 704 54
rect 1342 22 1442 48
rect 1510 22 1610 48
rect 1678 22 1778 48
rect 1846 22 1946 48
<< polycont >>
rect 1339 1352 1373 1386
rect 1387 612 1421 646
rect 1363 538 1397 572
rect 1531 612 1565 646
rect 1555 538 1589 572
rect 1723 612 1757 646
rect 1867 612 1901 646
rect 1699 538 1733 572
rect 1195 464 1229 498
rect 1387 316 1421 350
rect 1363 242 1397 276
rect 523 168 557 202
rect 1531 316 1565 350
rect 1723 242 1757 276
rect 1867 242 1901 276
<< locali >>
rect 0 1793 2112 1810
rect 0 1759 31 1793
rect 65 1759 127 1793
rect 161 1759 223 1793
rect 257 1759 319 1793
rect 353 1759 415 1793
rect 449 1759 511 1793
rect 545 1759 607 1793
rect 641 1759 703 1793
rect 737 1759 799 1793
rect 833 1759 895 1793
rect 929 1759 991 1793
rect 1025 1759 1087 1793
rect 1121 1759 1183 1793
rect 1217 1759 1279 1793
rect 1313 1759 1375 1793
rect 1409 1759 1471 1793
rect 1505 1759 1567 1793
rect 1601 1759 1663 1793
rect 1697 1759 1759 1793
rect 1793 1759 1855 1793
rect 1889 1759 1951 1793
rect 1985 1759 2047 1793
rect 2081 1759 2112 1793
rect 0 1742 2112 1759
rect 1267 1719 1349 1742
rect 1301 1685 1349 1719
rect 1099 1645 1133 1682
rect 1267 1645 1349 1685
rect 1075 1611 1099 1645
rect 1133 1611 1157 1645
rect 1243 1611 1267 1645
rect 1301 1611 1349 1645
rect 1411 1611 1435 1645
rect 1469 1611 1493 1645
rect 1099 1571 1133 1611
rect 1099 1537 1325 1571
rect 1099 1164 1133 1537
rect 1291 1423 1325 1537
rect 1291 1389 1349 1423
rect 1315 1386 1349 1389
rect 1315 1352 1339 1386
rect 1373 1352 1397 1386
rect 1267 1164 1301 1201
rect 1075 1130 1099 1164
rect 1133 1130 1157 1164
rect 1099 1053 1133 1130
rect 1099 982 1133 1019
rect 1267 1090 1301 1130
rect 1267 979 1301 1056
rect 1435 1164 1469 1611
rect 1435 1090 1469 1130
rect 1435 1016 1469 1056
rect 1411 982 1435 1016
rect 1469 982 1493 1016
rect 1243 945 1267 979
rect 1301 945 1325 979
rect 1218 922 1350 945
rect 0 905 2112 922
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
rect 929 871 991 905
rect 1025 871 1087 905
rect 1121 871 1183 905
rect 1217 871 1279 905
rect 1313 871 1375 905
rect 1409 871 1471 905
rect 1505 871 1567 905
rect 1601 871 1663 905
rect 1697 871 1759 905
rect 1793 871 1855 905
rect 1889 871 1951 905
rect 1985 871 2047 905
rect 2081 871 2112 905
rect 0 854 2112 871
rect 1627 831 1661 854
rect 1267 760 1291 794
rect 1325 760 1349 794
rect 1627 760 1661 797
rect 1939 760 1963 794
rect 1997 760 2021 794
rect 1387 646 1421 683
rect 1387 609 1421 612
rect 1363 575 1421 609
rect 1363 572 1397 575
rect 1363 535 1397 538
rect 1219 501 1397 535
rect 1219 498 1253 501
rect 1171 464 1195 498
rect 1229 464 1253 498
rect 505 361 539 390
rect 629 378 663 390
rect 629 328 663 344
rect 715 378 749 394
rect 505 311 539 327
rect 523 202 557 242
rect 507 168 523 202
rect 557 168 573 202
rect 629 118 663 134
rect 629 34 663 84
rect 715 128 749 344
rect 1387 350 1421 387
rect 1387 313 1421 316
rect 1363 279 1421 313
rect 1363 276 1397 279
rect 715 68 749 84
rect 1291 165 1325 202
rect 1363 168 1397 242
rect 1459 239 1493 760
rect 1531 646 1565 683
rect 1531 575 1565 612
rect 1723 646 1757 683
rect 1723 609 1757 612
rect 1699 575 1757 609
rect 1531 572 1599 575
rect 1699 572 1733 575
rect 1531 538 1555 572
rect 1589 538 1613 572
rect 1651 538 1699 572
rect 1651 501 1733 538
rect 1795 572 1829 760
rect 1867 646 1901 683
rect 1867 575 1901 612
rect 1651 470 1699 501
rect 1531 350 1565 387
rect 1531 279 1565 316
rect 1651 239 1685 470
rect 1459 205 1685 239
rect 1723 276 1757 313
rect 1291 91 1325 131
rect 1459 165 1493 205
rect 1459 94 1493 131
rect 1723 128 1757 242
rect 1291 34 1325 57
rect 1627 91 1661 128
rect 1795 165 1829 538
rect 1867 276 1901 313
rect 1867 205 1901 242
rect 1795 94 1829 131
rect 1963 165 1997 202
rect 1963 91 1997 131
rect 1939 57 1963 91
rect 1997 57 2021 91
rect 1627 34 1661 57
rect 1914 34 2046 57
rect 0 17 2112 34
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
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2112 17
rect 0 -34 2112 -17
<< viali >>
rect 31 1759 65 1793
rect 127 1759 161 1793
rect 223 1759 257 1793
rect 319 1759 353 1793
rect 415 1759 449 1793
rect 511 1759 545 1793
rect 607 1759 641 1793
rect 703 1759 737 1793
rect 799 1759 833 1793
rect 895 1759 929 1793
rect 991 1759 1025 1793
rect 1087 1759 1121 1793
rect 1183 1759 1217 1793
rect 1279 1759 1313 1793
rect 1375 1759 1409 1793
rect 1471 1759 1505 1793
rect 1567 1759 1601 1793
rect 1663 1759 1697 1793
rect 1759 1759 1793 1793
rect 1855 1759 1889 1793
rect 1951 1759 1985 1793
rect 2047 1759 2081 1793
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
rect 991 871 1025 905
rect 1087 871 1121 905
rect 1183 871 1217 905
rect 1279 871 1313 905
rect 1375 871 1409 905
rect 1471 871 1505 905
rect 1567 871 1601 905
rect 1663 871 1697 905
rect 1759 871 1793 905
rect 1855 871 1889 905
rect 1951 871 1985 905
rect 2047 871 2081 905
rect 1291 760 1325 794
rect 1459 760 1493 794
rect 1795 760 1829 794
rect 1963 760 1997 794
rect 1387 612 1421 646
rect 505 390 539 424
rect 629 390 663 424
rect 523 242 557 276
rect 1387 316 1421 350
rect 1363 242 1397 276
rect 715 118 749 128
rect 715 94 749 118
rect 1531 612 1565 646
rect 1723 612 1757 646
rect 1555 538 1589 572
rect 1867 612 1901 646
rect 1795 538 1829 572
rect 1531 316 1565 350
rect 1723 242 1757 276
rect 1723 94 1757 128
rect 1867 242 1901 276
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
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
<< metal1 >>
rect 0 1793 2112 1824
rect 0 1759 31 1793
rect 65 1759 127 1793
rect 161 1759 223 1793
rect 257 1759 319 1793
rect 353 1759 415 1793
rect 449 1759 511 1793
rect 545 1759 607 1793
rect 641 1759 703 1793
rect 737 1759 799 1793
rect 833 1759 895 1793
rect 929 1759 991 1793
rect 1025 1759 1087 1793
rect 1121 1759 1183 1793
rect 1217 1759 1279 1793
rect 1313 1759 1375 1793
rect 1409 1759 1471 1793
rect 1505 1759 1567 1793
rect 1601 1759 1663 1793
rect 1697 1759 1759 1793
rect 1793 1759 1855 1793
rect 1889 1759 1951 1793
rect 1985 1759 2047 1793
rect 2081 1759 2112 1793
rect 0 1728 2112 1759
rect 0 905 2112 936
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
rect 929 871 991 905
rect 1025 871 1087 905
rect 1121 871 1183 905
rect 1217 871 1279 905
rect 1313 871 1375 905
rect 1409 871 1471 905
rect 1505 871 1567 905
rect 1601 871 1663 905
rect 1697 871 1759 905
rect 1793 871 1855 905
rect 1889 871 1951 905
rect 1985 871 2047 905
rect 2081 871 2112 905
rect 0 840 2112 871
rect 1279 794 1505 800
rect 1279 760 1291 794
rect 1325 760 1459 794
rect 1493 760 1505 794
rect 1279 754 1505 760
rect 1783 794 2009 800
rect 1783 760 1795 794
rect 1829 760 1963 794
rect 1997 760 2009 794
rect 1783 754 2009 760
rect 1375 646 1577 652
rect 1375 612 1387 646
rect 1421 612 1531 646
rect 1565 612 1577 646
rect 1375 606 1577 612
rect 1711 646 1913 652
rect 1711 612 1723 646
rect 1757 612 1867 646
rect 1901 612 1913 646
rect 1711 606 1913 612
rect 1543 572 1841 578
rect 1543 538 1555 572
rect 1589 538 1795 572
rect 1829 538 1841 572
rect 1543 532 1841 538
rect 0 424 2112 430
rect 0 390 505 424
rect 539 390 629 424
rect 663 390 2112 424
rect 0 384 2112 390
rect 1375 350 1577 356
rect 1375 316 1387 350
rect 1421 316 1531 350
rect 1565 316 1577 350
rect 1375 310 1577 316
rect 511 276 1409 282
rect 511 242 523 276
rect 557 242 1363 276
rect 1397 242 1409 276
rect 511 236 1409 242
rect 1711 276 1913 282
rect 1711 242 1723 276
rect 1757 242 1867 276
rect 1901 242 1913 276
rect 1711 236 1913 242
rect 703 128 1769 134
rect 703 94 715 128
rect 749 94 1723 128
rect 1757 94 1769 128
rect 703 88 1769 94
rect 0 17 2112 48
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
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2112 17
rect 0 -48 2112 -17
<< labels >>
flabel locali 523 168 557 202 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 0 384 2112 430 0 FreeSans 320 0 0 0 LVPWR
port 2 nsew power bidirectional
flabel metal1 0 -48 2112 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 1728 2112 1824 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 0 48 34 82 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 0 1396 34 1430 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 840 2112 936 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 1411 982 1445 1016 0 FreeSans 320 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2112 1776
string LEFclass CORE
string LEFsite edtrak_hv
string LEFsymmetry Y
string MASKHINTS_HVI -36 452 2148 1776 -36 0 444 452 797 0 2148 452
string MASKHINTS_HVNTM -36 1491 2148 1776 -36 0 444 285 797 0 2148 285
string MASKHINTS_NSDM 0 1503 2112 1776 456 273 590 416 0 0 2112 273
string MASKHINTS_PSDM 0 416 2112 1360 590 273 786 416
<< end >>
