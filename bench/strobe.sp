* ============================================================================
* strobe.sp : four 640 MHz strobe phases behind 50 ohm
* ============================================================================

* 0.4 V per leg about vdd - 0.3 V. Keep tstrobe at 0 or above: a pulse
* source does not start before its delay. The 180 and 270 degree legs start
* high, each the exact complement of the 0 or 90 degree leg, because four
* legs that start low balance every differential pair of the tree in the
* operating point.
Vstrobe0     s0_source    0  pulse({vdd-0.5} {vdd-0.1} {tstrobe}      60p 60p {2*ui-60p} {4*ui})
Vstrobe90    s90_source   0  pulse({vdd-0.5} {vdd-0.1} {tstrobe+ui}   60p 60p {2*ui-60p} {4*ui})
Vstrobe180   s180_source  0  pulse({vdd-0.1} {vdd-0.5} {tstrobe}      60p 60p {2*ui-60p} {4*ui})
Vstrobe270   s270_source  0  pulse({vdd-0.1} {vdd-0.5} {tstrobe+ui}   60p 60p {2*ui-60p} {4*ui})
Rstrobe0     s0_source    s0    50
Rstrobe90    s90_source   s90   50
Rstrobe180   s180_source  s180  50
Rstrobe270   s270_source  s270  50
