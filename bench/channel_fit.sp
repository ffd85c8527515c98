channel_fit
* ============================================================================
* channel_fit.sp : victim |S21| by ac and by a transient pulse
* ============================================================================

.include channel.sp

* victim between 50 ohm ports
Vport    src      0     dc 0 ac 2 pulse(0 1 100p 20p 20p 60p 100n)
Rnear2   src      n2    50
Rfar2    f2       0     50

* neighbours terminated at both ends
Rnear1   n1       0     50
Rfar1    f1       0     50
Rnear3   n3       0     50
Rfar3    f3       0     50

Xline    n1 n2 n3 f1 f2 f3 0  channel

.control
ac lin 500 10meg 5g
wrdata channel_ac.txt v(f2)

* The pulse has died out well before 6 ns, so the FFT needs no window.
tran 0.5p 6n 0 0.5p
linearize v(f2) v(src)
wrdata channel_tran.txt v(f2) v(src)
.endc
.end
