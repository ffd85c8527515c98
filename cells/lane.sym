v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 2240 100 2240 {}
L 4 -100 -20 -100 2240 {}
L 4 100 -20 100 2240 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=rxpad dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vref dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=s0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=s90 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=s180 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=s270 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=iref dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=dt0 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=dt1 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=dt2 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=dt3 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=dt4 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=dt5 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=dt6 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=dt7 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=dt8 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=dt9 dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=dt10 dir=in}
B 5 -122.5 357.5 -117.5 362.5 {name=dt11 dir=in}
B 5 -122.5 377.5 -117.5 382.5 {name=dt12 dir=in}
B 5 -122.5 397.5 -117.5 402.5 {name=dt13 dir=in}
B 5 -122.5 417.5 -117.5 422.5 {name=dt14 dir=in}
B 5 -122.5 437.5 -117.5 442.5 {name=dt15 dir=in}
B 5 -122.5 457.5 -117.5 462.5 {name=dt16 dir=in}
B 5 -122.5 477.5 -117.5 482.5 {name=dt17 dir=in}
B 5 -122.5 497.5 -117.5 502.5 {name=dt18 dir=in}
B 5 -122.5 517.5 -117.5 522.5 {name=dt19 dir=in}
B 5 -122.5 537.5 -117.5 542.5 {name=dt20 dir=in}
B 5 -122.5 557.5 -117.5 562.5 {name=dt21 dir=in}
B 5 -122.5 577.5 -117.5 582.5 {name=dt22 dir=in}
B 5 -122.5 597.5 -117.5 602.5 {name=dt23 dir=in}
B 5 -122.5 617.5 -117.5 622.5 {name=dt24 dir=in}
B 5 -122.5 637.5 -117.5 642.5 {name=dt25 dir=in}
B 5 -122.5 657.5 -117.5 662.5 {name=dt26 dir=in}
B 5 -122.5 677.5 -117.5 682.5 {name=dt27 dir=in}
B 5 -122.5 697.5 -117.5 702.5 {name=dt28 dir=in}
B 5 -122.5 717.5 -117.5 722.5 {name=dt29 dir=in}
B 5 -122.5 737.5 -117.5 742.5 {name=dt30 dir=in}
B 5 -122.5 757.5 -117.5 762.5 {name=dpar dir=in}
B 5 -122.5 777.5 -117.5 782.5 {name=dsa dir=in}
B 5 -122.5 797.5 -117.5 802.5 {name=dsb dir=in}
B 5 -122.5 817.5 -117.5 822.5 {name=lt0 dir=in}
B 5 -122.5 837.5 -117.5 842.5 {name=lt1 dir=in}
B 5 -122.5 857.5 -117.5 862.5 {name=lt2 dir=in}
B 5 -122.5 877.5 -117.5 882.5 {name=lt3 dir=in}
B 5 -122.5 897.5 -117.5 902.5 {name=lt4 dir=in}
B 5 -122.5 917.5 -117.5 922.5 {name=lt5 dir=in}
B 5 -122.5 937.5 -117.5 942.5 {name=lt6 dir=in}
B 5 -122.5 957.5 -117.5 962.5 {name=lt7 dir=in}
B 5 -122.5 977.5 -117.5 982.5 {name=lt8 dir=in}
B 5 -122.5 997.5 -117.5 1002.5 {name=lt9 dir=in}
B 5 -122.5 1017.5 -117.5 1022.5 {name=lt10 dir=in}
B 5 -122.5 1037.5 -117.5 1042.5 {name=lt11 dir=in}
B 5 -122.5 1057.5 -117.5 1062.5 {name=lt12 dir=in}
B 5 -122.5 1077.5 -117.5 1082.5 {name=lt13 dir=in}
B 5 -122.5 1097.5 -117.5 1102.5 {name=lt14 dir=in}
B 5 -122.5 1117.5 -117.5 1122.5 {name=lt15 dir=in}
B 5 -122.5 1137.5 -117.5 1142.5 {name=lt16 dir=in}
B 5 -122.5 1157.5 -117.5 1162.5 {name=lt17 dir=in}
B 5 -122.5 1177.5 -117.5 1182.5 {name=lt18 dir=in}
B 5 -122.5 1197.5 -117.5 1202.5 {name=lt19 dir=in}
B 5 -122.5 1217.5 -117.5 1222.5 {name=lt20 dir=in}
B 5 -122.5 1237.5 -117.5 1242.5 {name=lt21 dir=in}
B 5 -122.5 1257.5 -117.5 1262.5 {name=lt22 dir=in}
B 5 -122.5 1277.5 -117.5 1282.5 {name=lt23 dir=in}
B 5 -122.5 1297.5 -117.5 1302.5 {name=lt24 dir=in}
B 5 -122.5 1317.5 -117.5 1322.5 {name=lt25 dir=in}
B 5 -122.5 1337.5 -117.5 1342.5 {name=lt26 dir=in}
B 5 -122.5 1357.5 -117.5 1362.5 {name=lt27 dir=in}
B 5 -122.5 1377.5 -117.5 1382.5 {name=lt28 dir=in}
B 5 -122.5 1397.5 -117.5 1402.5 {name=lt29 dir=in}
B 5 -122.5 1417.5 -117.5 1422.5 {name=lt30 dir=in}
B 5 -122.5 1437.5 -117.5 1442.5 {name=lpar dir=in}
B 5 -122.5 1457.5 -117.5 1462.5 {name=lsa dir=in}
B 5 -122.5 1477.5 -117.5 1482.5 {name=lsb dir=in}
B 5 -122.5 1497.5 -117.5 1502.5 {name=rt0 dir=in}
B 5 -122.5 1517.5 -117.5 1522.5 {name=rt1 dir=in}
B 5 -122.5 1537.5 -117.5 1542.5 {name=rt2 dir=in}
B 5 -122.5 1557.5 -117.5 1562.5 {name=rt3 dir=in}
B 5 -122.5 1577.5 -117.5 1582.5 {name=rt4 dir=in}
B 5 -122.5 1597.5 -117.5 1602.5 {name=rt5 dir=in}
B 5 -122.5 1617.5 -117.5 1622.5 {name=rt6 dir=in}
B 5 -122.5 1637.5 -117.5 1642.5 {name=rt7 dir=in}
B 5 -122.5 1657.5 -117.5 1662.5 {name=rt8 dir=in}
B 5 -122.5 1677.5 -117.5 1682.5 {name=rt9 dir=in}
B 5 -122.5 1697.5 -117.5 1702.5 {name=rt10 dir=in}
B 5 -122.5 1717.5 -117.5 1722.5 {name=rt11 dir=in}
B 5 -122.5 1737.5 -117.5 1742.5 {name=rt12 dir=in}
B 5 -122.5 1757.5 -117.5 1762.5 {name=rt13 dir=in}
B 5 -122.5 1777.5 -117.5 1782.5 {name=rt14 dir=in}
B 5 -122.5 1797.5 -117.5 1802.5 {name=rt15 dir=in}
B 5 -122.5 1817.5 -117.5 1822.5 {name=rt16 dir=in}
B 5 -122.5 1837.5 -117.5 1842.5 {name=rt17 dir=in}
B 5 -122.5 1857.5 -117.5 1862.5 {name=rt18 dir=in}
B 5 -122.5 1877.5 -117.5 1882.5 {name=rt19 dir=in}
B 5 -122.5 1897.5 -117.5 1902.5 {name=rt20 dir=in}
B 5 -122.5 1917.5 -117.5 1922.5 {name=rt21 dir=in}
B 5 -122.5 1937.5 -117.5 1942.5 {name=rt22 dir=in}
B 5 -122.5 1957.5 -117.5 1962.5 {name=rt23 dir=in}
B 5 -122.5 1977.5 -117.5 1982.5 {name=rt24 dir=in}
B 5 -122.5 1997.5 -117.5 2002.5 {name=rt25 dir=in}
B 5 -122.5 2017.5 -117.5 2022.5 {name=rt26 dir=in}
B 5 -122.5 2037.5 -117.5 2042.5 {name=rt27 dir=in}
B 5 -122.5 2057.5 -117.5 2062.5 {name=rt28 dir=in}
B 5 -122.5 2077.5 -117.5 2082.5 {name=rt29 dir=in}
B 5 -122.5 2097.5 -117.5 2102.5 {name=rt30 dir=in}
B 5 -122.5 2117.5 -117.5 2122.5 {name=rpar dir=in}
B 5 -122.5 2137.5 -117.5 2142.5 {name=rsa dir=in}
B 5 -122.5 2157.5 -117.5 2162.5 {name=rsb dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=q0 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=q1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=q2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=q3 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=q4 dir=out}
B 5 117.5 97.5 122.5 102.5 {name=q5 dir=out}
B 5 117.5 117.5 122.5 122.5 {name=q6 dir=out}
B 5 117.5 137.5 122.5 142.5 {name=q7 dir=out}
B 5 117.5 157.5 122.5 162.5 {name=qe0 dir=out}
B 5 117.5 177.5 122.5 182.5 {name=qe1 dir=out}
B 5 117.5 197.5 122.5 202.5 {name=qe2 dir=out}
B 5 117.5 217.5 122.5 222.5 {name=qe3 dir=out}
B 5 117.5 237.5 122.5 242.5 {name=ql dir=out}
B 5 117.5 257.5 122.5 262.5 {name=qr dir=out}
B 5 117.5 277.5 122.5 282.5 {name=ck320 dir=out}
B 5 117.5 297.5 122.5 302.5 {name=ck160 dir=out}
B 5 -122.5 2177.5 -117.5 2182.5 {name=vdd_rx dir=inout}
B 5 -122.5 2197.5 -117.5 2202.5 {name=vss_rx dir=inout}
L 4 -120 0 -100 0 {}
T {rxpad} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {vref} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {s0} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {s90} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {s180} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {s270} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {iref} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {dt0} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
T {dt1} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
T {dt2} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
T {dt3} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
T {dt4} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
T {dt5} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
T {dt6} -95 254 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
T {dt7} -95 274 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
T {dt8} -95 294 0 0 0.2 0.2 {}
L 4 -120 320 -100 320 {}
T {dt9} -95 314 0 0 0.2 0.2 {}
L 4 -120 340 -100 340 {}
T {dt10} -95 334 0 0 0.2 0.2 {}
L 4 -120 360 -100 360 {}
T {dt11} -95 354 0 0 0.2 0.2 {}
L 4 -120 380 -100 380 {}
T {dt12} -95 374 0 0 0.2 0.2 {}
L 4 -120 400 -100 400 {}
T {dt13} -95 394 0 0 0.2 0.2 {}
L 4 -120 420 -100 420 {}
T {dt14} -95 414 0 0 0.2 0.2 {}
L 4 -120 440 -100 440 {}
T {dt15} -95 434 0 0 0.2 0.2 {}
L 4 -120 460 -100 460 {}
T {dt16} -95 454 0 0 0.2 0.2 {}
L 4 -120 480 -100 480 {}
T {dt17} -95 474 0 0 0.2 0.2 {}
L 4 -120 500 -100 500 {}
T {dt18} -95 494 0 0 0.2 0.2 {}
L 4 -120 520 -100 520 {}
T {dt19} -95 514 0 0 0.2 0.2 {}
L 4 -120 540 -100 540 {}
T {dt20} -95 534 0 0 0.2 0.2 {}
L 4 -120 560 -100 560 {}
T {dt21} -95 554 0 0 0.2 0.2 {}
L 4 -120 580 -100 580 {}
T {dt22} -95 574 0 0 0.2 0.2 {}
L 4 -120 600 -100 600 {}
T {dt23} -95 594 0 0 0.2 0.2 {}
L 4 -120 620 -100 620 {}
T {dt24} -95 614 0 0 0.2 0.2 {}
L 4 -120 640 -100 640 {}
T {dt25} -95 634 0 0 0.2 0.2 {}
L 4 -120 660 -100 660 {}
T {dt26} -95 654 0 0 0.2 0.2 {}
L 4 -120 680 -100 680 {}
T {dt27} -95 674 0 0 0.2 0.2 {}
L 4 -120 700 -100 700 {}
T {dt28} -95 694 0 0 0.2 0.2 {}
L 4 -120 720 -100 720 {}
T {dt29} -95 714 0 0 0.2 0.2 {}
L 4 -120 740 -100 740 {}
T {dt30} -95 734 0 0 0.2 0.2 {}
L 4 -120 760 -100 760 {}
T {dpar} -95 754 0 0 0.2 0.2 {}
L 4 -120 780 -100 780 {}
T {dsa} -95 774 0 0 0.2 0.2 {}
L 4 -120 800 -100 800 {}
T {dsb} -95 794 0 0 0.2 0.2 {}
L 4 -120 820 -100 820 {}
T {lt0} -95 814 0 0 0.2 0.2 {}
L 4 -120 840 -100 840 {}
T {lt1} -95 834 0 0 0.2 0.2 {}
L 4 -120 860 -100 860 {}
T {lt2} -95 854 0 0 0.2 0.2 {}
L 4 -120 880 -100 880 {}
T {lt3} -95 874 0 0 0.2 0.2 {}
L 4 -120 900 -100 900 {}
T {lt4} -95 894 0 0 0.2 0.2 {}
L 4 -120 920 -100 920 {}
T {lt5} -95 914 0 0 0.2 0.2 {}
L 4 -120 940 -100 940 {}
T {lt6} -95 934 0 0 0.2 0.2 {}
L 4 -120 960 -100 960 {}
T {lt7} -95 954 0 0 0.2 0.2 {}
L 4 -120 980 -100 980 {}
T {lt8} -95 974 0 0 0.2 0.2 {}
L 4 -120 1000 -100 1000 {}
T {lt9} -95 994 0 0 0.2 0.2 {}
L 4 -120 1020 -100 1020 {}
T {lt10} -95 1014 0 0 0.2 0.2 {}
L 4 -120 1040 -100 1040 {}
T {lt11} -95 1034 0 0 0.2 0.2 {}
L 4 -120 1060 -100 1060 {}
T {lt12} -95 1054 0 0 0.2 0.2 {}
L 4 -120 1080 -100 1080 {}
T {lt13} -95 1074 0 0 0.2 0.2 {}
L 4 -120 1100 -100 1100 {}
T {lt14} -95 1094 0 0 0.2 0.2 {}
L 4 -120 1120 -100 1120 {}
T {lt15} -95 1114 0 0 0.2 0.2 {}
L 4 -120 1140 -100 1140 {}
T {lt16} -95 1134 0 0 0.2 0.2 {}
L 4 -120 1160 -100 1160 {}
T {lt17} -95 1154 0 0 0.2 0.2 {}
L 4 -120 1180 -100 1180 {}
T {lt18} -95 1174 0 0 0.2 0.2 {}
L 4 -120 1200 -100 1200 {}
T {lt19} -95 1194 0 0 0.2 0.2 {}
L 4 -120 1220 -100 1220 {}
T {lt20} -95 1214 0 0 0.2 0.2 {}
L 4 -120 1240 -100 1240 {}
T {lt21} -95 1234 0 0 0.2 0.2 {}
L 4 -120 1260 -100 1260 {}
T {lt22} -95 1254 0 0 0.2 0.2 {}
L 4 -120 1280 -100 1280 {}
T {lt23} -95 1274 0 0 0.2 0.2 {}
L 4 -120 1300 -100 1300 {}
T {lt24} -95 1294 0 0 0.2 0.2 {}
L 4 -120 1320 -100 1320 {}
T {lt25} -95 1314 0 0 0.2 0.2 {}
L 4 -120 1340 -100 1340 {}
T {lt26} -95 1334 0 0 0.2 0.2 {}
L 4 -120 1360 -100 1360 {}
T {lt27} -95 1354 0 0 0.2 0.2 {}
L 4 -120 1380 -100 1380 {}
T {lt28} -95 1374 0 0 0.2 0.2 {}
L 4 -120 1400 -100 1400 {}
T {lt29} -95 1394 0 0 0.2 0.2 {}
L 4 -120 1420 -100 1420 {}
T {lt30} -95 1414 0 0 0.2 0.2 {}
L 4 -120 1440 -100 1440 {}
T {lpar} -95 1434 0 0 0.2 0.2 {}
L 4 -120 1460 -100 1460 {}
T {lsa} -95 1454 0 0 0.2 0.2 {}
L 4 -120 1480 -100 1480 {}
T {lsb} -95 1474 0 0 0.2 0.2 {}
L 4 -120 1500 -100 1500 {}
T {rt0} -95 1494 0 0 0.2 0.2 {}
L 4 -120 1520 -100 1520 {}
T {rt1} -95 1514 0 0 0.2 0.2 {}
L 4 -120 1540 -100 1540 {}
T {rt2} -95 1534 0 0 0.2 0.2 {}
L 4 -120 1560 -100 1560 {}
T {rt3} -95 1554 0 0 0.2 0.2 {}
L 4 -120 1580 -100 1580 {}
T {rt4} -95 1574 0 0 0.2 0.2 {}
L 4 -120 1600 -100 1600 {}
T {rt5} -95 1594 0 0 0.2 0.2 {}
L 4 -120 1620 -100 1620 {}
T {rt6} -95 1614 0 0 0.2 0.2 {}
L 4 -120 1640 -100 1640 {}
T {rt7} -95 1634 0 0 0.2 0.2 {}
L 4 -120 1660 -100 1660 {}
T {rt8} -95 1654 0 0 0.2 0.2 {}
L 4 -120 1680 -100 1680 {}
T {rt9} -95 1674 0 0 0.2 0.2 {}
L 4 -120 1700 -100 1700 {}
T {rt10} -95 1694 0 0 0.2 0.2 {}
L 4 -120 1720 -100 1720 {}
T {rt11} -95 1714 0 0 0.2 0.2 {}
L 4 -120 1740 -100 1740 {}
T {rt12} -95 1734 0 0 0.2 0.2 {}
L 4 -120 1760 -100 1760 {}
T {rt13} -95 1754 0 0 0.2 0.2 {}
L 4 -120 1780 -100 1780 {}
T {rt14} -95 1774 0 0 0.2 0.2 {}
L 4 -120 1800 -100 1800 {}
T {rt15} -95 1794 0 0 0.2 0.2 {}
L 4 -120 1820 -100 1820 {}
T {rt16} -95 1814 0 0 0.2 0.2 {}
L 4 -120 1840 -100 1840 {}
T {rt17} -95 1834 0 0 0.2 0.2 {}
L 4 -120 1860 -100 1860 {}
T {rt18} -95 1854 0 0 0.2 0.2 {}
L 4 -120 1880 -100 1880 {}
T {rt19} -95 1874 0 0 0.2 0.2 {}
L 4 -120 1900 -100 1900 {}
T {rt20} -95 1894 0 0 0.2 0.2 {}
L 4 -120 1920 -100 1920 {}
T {rt21} -95 1914 0 0 0.2 0.2 {}
L 4 -120 1940 -100 1940 {}
T {rt22} -95 1934 0 0 0.2 0.2 {}
L 4 -120 1960 -100 1960 {}
T {rt23} -95 1954 0 0 0.2 0.2 {}
L 4 -120 1980 -100 1980 {}
T {rt24} -95 1974 0 0 0.2 0.2 {}
L 4 -120 2000 -100 2000 {}
T {rt25} -95 1994 0 0 0.2 0.2 {}
L 4 -120 2020 -100 2020 {}
T {rt26} -95 2014 0 0 0.2 0.2 {}
L 4 -120 2040 -100 2040 {}
T {rt27} -95 2034 0 0 0.2 0.2 {}
L 4 -120 2060 -100 2060 {}
T {rt28} -95 2054 0 0 0.2 0.2 {}
L 4 -120 2080 -100 2080 {}
T {rt29} -95 2074 0 0 0.2 0.2 {}
L 4 -120 2100 -100 2100 {}
T {rt30} -95 2094 0 0 0.2 0.2 {}
L 4 -120 2120 -100 2120 {}
T {rpar} -95 2114 0 0 0.2 0.2 {}
L 4 -120 2140 -100 2140 {}
T {rsa} -95 2134 0 0 0.2 0.2 {}
L 4 -120 2160 -100 2160 {}
T {rsb} -95 2154 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {q0} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {q1} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {q2} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {q3} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {q4} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
T {q5} 95 94 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
T {q6} 95 114 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
T {q7} 95 134 0 1 0.2 0.2 {}
L 4 100 160 120 160 {}
T {qe0} 95 154 0 1 0.2 0.2 {}
L 4 100 180 120 180 {}
T {qe1} 95 174 0 1 0.2 0.2 {}
L 4 100 200 120 200 {}
T {qe2} 95 194 0 1 0.2 0.2 {}
L 4 100 220 120 220 {}
T {qe3} 95 214 0 1 0.2 0.2 {}
L 4 100 240 120 240 {}
T {ql} 95 234 0 1 0.2 0.2 {}
L 4 100 260 120 260 {}
T {qr} 95 254 0 1 0.2 0.2 {}
L 4 100 280 120 280 {}
T {ck320} 95 274 0 1 0.2 0.2 {}
L 4 100 300 120 300 {}
T {ck160} 95 294 0 1 0.2 0.2 {}
L 4 -120 2180 -100 2180 {}
T {vdd_rx} -95 2174 0 0 0.2 0.2 {}
L 4 -120 2200 -100 2200 {}
T {vss_rx} -95 2194 0 0 0.2 0.2 {}
T {@symname} -95 -40 0 0 0.25 0.25 {}
T {@name} -95 2245 0 0 0.2 0.2 {}
