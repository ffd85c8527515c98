* ============================================================================
* pad_esd.sp : 150 fF of pad and ESD at one line end
* ============================================================================
*
* The kit's bondpad model is empty, so the pad is a fixed capacitor. The kit's
* diodevss_2kv is the clamp to ground, 27 fF at mid-rail (33 fF at 0 V, 24 fF
* at 1.2 V). The clamp to the supply is left out because the pad has no
* supply pin here; its share is in the fixed part.

.subckt pad_esd pad gnd
Xclamp  gnd  pad  gnd  diodevss_2kv               $ clamp to ground, its substrate diode shorted
Cpad    pad  gnd  123f                            $ pad, bump and clamp wiring, 150 fF with the clamp
.ends pad_esd
