clock path at one rotator code
* ============================================================================
* clock_path_code.sp : loaded clock path at rotator code 8, one run
* ============================================================================

.include $ROOT/bench/clock_path_tb.sp
.option klu

* rotator controls: D at code 8, L at 120, R at 24
Vdt0        dt0        0  {vdd}
Vdt1        dt1        0  {vdd}
Vdt2        dt2        0  {vdd}
Vdt3        dt3        0  {vdd}
Vdt4        dt4        0  {vdd}
Vdt5        dt5        0  {vdd}
Vdt6        dt6        0  {vdd}
Vdt7        dt7        0  {vdd}
Vdt8        dt8        0  0
Vdt9        dt9        0  0
Vdt10       dt10       0  0
Vdt11       dt11       0  0
Vdt12       dt12       0  0
Vdt13       dt13       0  0
Vdt14       dt14       0  0
Vdt15       dt15       0  0
Vdt16       dt16       0  0
Vdt17       dt17       0  0
Vdt18       dt18       0  0
Vdt19       dt19       0  0
Vdt20       dt20       0  0
Vdt21       dt21       0  0
Vdt22       dt22       0  0
Vdt23       dt23       0  0
Vdt24       dt24       0  0
Vdt25       dt25       0  0
Vdt26       dt26       0  0
Vdt27       dt27       0  0
Vdt28       dt28       0  0
Vdt29       dt29       0  0
Vdt30       dt30       0  0
Vdpar       dpar       0  0
Vdsa        dsa        0  {vdd}
Vdsb        dsb        0  {vdd}
Vlt0        lt0        0  0
Vlt1        lt1        0  0
Vlt2        lt2        0  0
Vlt3        lt3        0  0
Vlt4        lt4        0  0
Vlt5        lt5        0  0
Vlt6        lt6        0  0
Vlt7        lt7        0  0
Vlt8        lt8        0  0
Vlt9        lt9        0  0
Vlt10       lt10       0  0
Vlt11       lt11       0  0
Vlt12       lt12       0  0
Vlt13       lt13       0  0
Vlt14       lt14       0  0
Vlt15       lt15       0  0
Vlt16       lt16       0  0
Vlt17       lt17       0  0
Vlt18       lt18       0  0
Vlt19       lt19       0  0
Vlt20       lt20       0  0
Vlt21       lt21       0  0
Vlt22       lt22       0  0
Vlt23       lt23       0  0
Vlt24       lt24       0  {vdd}
Vlt25       lt25       0  {vdd}
Vlt26       lt26       0  {vdd}
Vlt27       lt27       0  {vdd}
Vlt28       lt28       0  {vdd}
Vlt29       lt29       0  {vdd}
Vlt30       lt30       0  {vdd}
Vlpar       lpar       0  {vdd}
Vlsa        lsa        0  {vdd}
Vlsb        lsb        0  0
Vrt0        rt0        0  {vdd}
Vrt1        rt1        0  {vdd}
Vrt2        rt2        0  {vdd}
Vrt3        rt3        0  {vdd}
Vrt4        rt4        0  {vdd}
Vrt5        rt5        0  {vdd}
Vrt6        rt6        0  {vdd}
Vrt7        rt7        0  {vdd}
Vrt8        rt8        0  {vdd}
Vrt9        rt9        0  {vdd}
Vrt10       rt10       0  {vdd}
Vrt11       rt11       0  {vdd}
Vrt12       rt12       0  {vdd}
Vrt13       rt13       0  {vdd}
Vrt14       rt14       0  {vdd}
Vrt15       rt15       0  {vdd}
Vrt16       rt16       0  {vdd}
Vrt17       rt17       0  {vdd}
Vrt18       rt18       0  {vdd}
Vrt19       rt19       0  {vdd}
Vrt20       rt20       0  {vdd}
Vrt21       rt21       0  {vdd}
Vrt22       rt22       0  {vdd}
Vrt23       rt23       0  {vdd}
Vrt24       rt24       0  0
Vrt25       rt25       0  0
Vrt26       rt26       0  0
Vrt27       rt27       0  0
Vrt28       rt28       0  0
Vrt29       rt29       0  0
Vrt30       rt30       0  0
Vrpar       rpar       0  0
Vrsa        rsa        0  {vdd}
Vrsb        rsb        0  {vdd}

.end
