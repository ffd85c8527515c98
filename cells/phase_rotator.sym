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
L 4 -100 840 100 840 {}
L 4 -100 -20 -100 840 {}
L 4 100 -20 100 840 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ap dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=an dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=bp dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=bn dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=t0 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=t1 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=t2 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=t3 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=t4 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=t5 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=t6 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=t7 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=t8 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=t9 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=t10 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=t11 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=t12 dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=t13 dir=in}
B 5 -122.5 357.5 -117.5 362.5 {name=t14 dir=in}
B 5 -122.5 377.5 -117.5 382.5 {name=t15 dir=in}
B 5 -122.5 397.5 -117.5 402.5 {name=t16 dir=in}
B 5 -122.5 417.5 -117.5 422.5 {name=t17 dir=in}
B 5 -122.5 437.5 -117.5 442.5 {name=t18 dir=in}
B 5 -122.5 457.5 -117.5 462.5 {name=t19 dir=in}
B 5 -122.5 477.5 -117.5 482.5 {name=t20 dir=in}
B 5 -122.5 497.5 -117.5 502.5 {name=t21 dir=in}
B 5 -122.5 517.5 -117.5 522.5 {name=t22 dir=in}
B 5 -122.5 537.5 -117.5 542.5 {name=t23 dir=in}
B 5 -122.5 557.5 -117.5 562.5 {name=t24 dir=in}
B 5 -122.5 577.5 -117.5 582.5 {name=t25 dir=in}
B 5 -122.5 597.5 -117.5 602.5 {name=t26 dir=in}
B 5 -122.5 617.5 -117.5 622.5 {name=t27 dir=in}
B 5 -122.5 637.5 -117.5 642.5 {name=t28 dir=in}
B 5 -122.5 657.5 -117.5 662.5 {name=t29 dir=in}
B 5 -122.5 677.5 -117.5 682.5 {name=t30 dir=in}
B 5 -122.5 697.5 -117.5 702.5 {name=par dir=in}
B 5 -122.5 717.5 -117.5 722.5 {name=sa dir=in}
B 5 -122.5 737.5 -117.5 742.5 {name=sb dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 757.5 -117.5 762.5 {name=vbn dir=in}
B 5 -122.5 777.5 -117.5 782.5 {name=vdd dir=inout}
B 5 -122.5 797.5 -117.5 802.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {ap} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {an} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {bp} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {bn} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {t0} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {t1} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {t2} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {t3} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
T {t4} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
T {t5} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
T {t6} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
T {t7} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
T {t8} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
T {t9} -95 254 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
T {t10} -95 274 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
T {t11} -95 294 0 0 0.2 0.2 {}
L 4 -120 320 -100 320 {}
T {t12} -95 314 0 0 0.2 0.2 {}
L 4 -120 340 -100 340 {}
T {t13} -95 334 0 0 0.2 0.2 {}
L 4 -120 360 -100 360 {}
T {t14} -95 354 0 0 0.2 0.2 {}
L 4 -120 380 -100 380 {}
T {t15} -95 374 0 0 0.2 0.2 {}
L 4 -120 400 -100 400 {}
T {t16} -95 394 0 0 0.2 0.2 {}
L 4 -120 420 -100 420 {}
T {t17} -95 414 0 0 0.2 0.2 {}
L 4 -120 440 -100 440 {}
T {t18} -95 434 0 0 0.2 0.2 {}
L 4 -120 460 -100 460 {}
T {t19} -95 454 0 0 0.2 0.2 {}
L 4 -120 480 -100 480 {}
T {t20} -95 474 0 0 0.2 0.2 {}
L 4 -120 500 -100 500 {}
T {t21} -95 494 0 0 0.2 0.2 {}
L 4 -120 520 -100 520 {}
T {t22} -95 514 0 0 0.2 0.2 {}
L 4 -120 540 -100 540 {}
T {t23} -95 534 0 0 0.2 0.2 {}
L 4 -120 560 -100 560 {}
T {t24} -95 554 0 0 0.2 0.2 {}
L 4 -120 580 -100 580 {}
T {t25} -95 574 0 0 0.2 0.2 {}
L 4 -120 600 -100 600 {}
T {t26} -95 594 0 0 0.2 0.2 {}
L 4 -120 620 -100 620 {}
T {t27} -95 614 0 0 0.2 0.2 {}
L 4 -120 640 -100 640 {}
T {t28} -95 634 0 0 0.2 0.2 {}
L 4 -120 660 -100 660 {}
T {t29} -95 654 0 0 0.2 0.2 {}
L 4 -120 680 -100 680 {}
T {t30} -95 674 0 0 0.2 0.2 {}
L 4 -120 700 -100 700 {}
T {par} -95 694 0 0 0.2 0.2 {}
L 4 -120 720 -100 720 {}
T {sa} -95 714 0 0 0.2 0.2 {}
L 4 -120 740 -100 740 {}
T {sb} -95 734 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
L 4 -120 760 -100 760 {}
T {vbn} -95 754 0 0 0.2 0.2 {}
L 4 -120 780 -100 780 {}
T {vdd} -95 774 0 0 0.2 0.2 {}
L 4 -120 800 -100 800 {}
T {vss} -95 794 0 0 0.2 0.2 {}
T {@symname} -95 -40 0 0 0.25 0.25 {}
T {@name} -95 845 0 0 0.2 0.2 {}
