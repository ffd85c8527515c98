* ============================================================================
* channel.sp : three coupled 3 mm interposer lines, RLGC ladder
* ============================================================================
*
* Line geometry: covered microstrip on the silicon interposer, three copper
* lines 2.0 um wide, 1.0 um thick, 2.0 um apart (4.0 um pitch), 1.2 um above
* a solid ground plane, in SiO2 (er 3.9, tan d 0.005 at 1.28 GHz) that covers
* the line top by 1.0 um, air above. L and C per mm come from a 2-D
* finite-difference field solve of that cross-section (bench/line_geometry.py,
* 0.05 um grid; L from the solve without dielectric). Z0 of the victim is 39.5 ohm lossless and
* its delay 19.6 ps over 3 mm, so at 1.28 GHz the line is RC dominated.
*
* The DC resistance per mm is fitted to 2.0 dB of victim |S21| at 1.28 GHz
* between 50 ohm ports, neighbours terminated in 50 ohm, pads not included.
* 8.5 ohm/mm is a copper line of 2.0 um x 1.01 um at 1.72e-8 ohm m.

* ----------------------------------------------------------------------------
* one section, pi form: half the shunt at each end
* ----------------------------------------------------------------------------
.subckt channel_section a1 a2 a3 b1 b2 b3 gnd

* per mm
.param rdc_mm   = 8.50        $ ohm, fitted
.param rskin_mm = {rdc_mm}    $ ohm, doubles R once the skin depth is small
.param lint_mm  = 0.050n      $ H, internal inductance mu0/8pi, shorted out at high frequency
.param lout_mm  = 0.2624n     $ H, outer lines, field solve
.param lvic_mm  = 0.2585n     $ H, victim, field solve
.param kadj     = 0.1889      $ L12/sqrt(L11 L22)
.param kfar     = 0.0507      $ L13/L11
.param cout_mm  = 0.1258p     $ F, outer line to ground
.param cvic_mm  = 0.1055p     $ F, victim to ground
.param cadj_mm  = 0.0300p     $ F, line to adjacent line
.param cfar_mm  = 0.0009p     $ F, line 1 to line 3
.param tand     = 0.005
.param fdiel    = 1.28g       $ dielectric branch corner
.param len      = 0.25        $ mm, 12 sections

* series: R, skin R-L branch, outer L
R1   a1  r1   {rdc_mm*len}
R2   a2  r2   {rdc_mm*len}
R3   a3  r3   {rdc_mm*len}
Rs1  r1  s1   {rskin_mm*len}
Ls1  r1  s1   {lint_mm*len}
Rs2  r2  s2   {rskin_mm*len}
Ls2  r2  s2   {lint_mm*len}
Rs3  r3  s3   {rskin_mm*len}
Ls3  r3  s3   {lint_mm*len}
L1   s1  b1   {lout_mm*len}
L2   s2  b2   {lvic_mm*len}
L3   s3  b3   {lout_mm*len}
K12  L1  L2   {kadj}
K23  L2  L3   {kadj}
K13  L1  L3   {kfar}

* shunt to ground, near half
C1a  a1  gnd  {cout_mm*len/2*(1-tand)}
C2a  a2  gnd  {cvic_mm*len/2*(1-tand)}
C3a  a3  gnd  {cout_mm*len/2*(1-tand)}
Cd1a a1  d1a  {cout_mm*len*tand}
Rd1a d1a gnd  {1/(6.2832*fdiel*cout_mm*len*tand)}
Cd2a a2  d2a  {cvic_mm*len*tand}
Rd2a d2a gnd  {1/(6.2832*fdiel*cvic_mm*len*tand)}
Cd3a a3  d3a  {cout_mm*len*tand}
Rd3a d3a gnd  {1/(6.2832*fdiel*cout_mm*len*tand)}

* shunt to ground, far half
C1b  b1  gnd  {cout_mm*len/2*(1-tand)}
C2b  b2  gnd  {cvic_mm*len/2*(1-tand)}
C3b  b3  gnd  {cout_mm*len/2*(1-tand)}
Cd1b b1  d1b  {cout_mm*len*tand}
Rd1b d1b gnd  {1/(6.2832*fdiel*cout_mm*len*tand)}
Cd2b b2  d2b  {cvic_mm*len*tand}
Rd2b d2b gnd  {1/(6.2832*fdiel*cvic_mm*len*tand)}
Cd3b b3  d3b  {cout_mm*len*tand}
Rd3b d3b gnd  {1/(6.2832*fdiel*cout_mm*len*tand)}

* line to line, both halves
C12a a1  a2   {cadj_mm*len/2}
C23a a2  a3   {cadj_mm*len/2}
C13a a1  a3   {cfar_mm*len/2}
C12b b1  b2   {cadj_mm*len/2}
C23b b2  b3   {cadj_mm*len/2}
C13b b1  b3   {cfar_mm*len/2}
.ends channel_section

* ----------------------------------------------------------------------------
* 3 mm in 12 sections
* ----------------------------------------------------------------------------
.subckt channel n1 n2 n3 f1 f2 f3 gnd
X01  n1    n2    n3    t1_01 t2_01 t3_01 gnd  channel_section
X02  t1_01 t2_01 t3_01 t1_02 t2_02 t3_02 gnd  channel_section
X03  t1_02 t2_02 t3_02 t1_03 t2_03 t3_03 gnd  channel_section
X04  t1_03 t2_03 t3_03 t1_04 t2_04 t3_04 gnd  channel_section
X05  t1_04 t2_04 t3_04 t1_05 t2_05 t3_05 gnd  channel_section
X06  t1_05 t2_05 t3_05 t1_06 t2_06 t3_06 gnd  channel_section
X07  t1_06 t2_06 t3_06 t1_07 t2_07 t3_07 gnd  channel_section
X08  t1_07 t2_07 t3_07 t1_08 t2_08 t3_08 gnd  channel_section
X09  t1_08 t2_08 t3_08 t1_09 t2_09 t3_09 gnd  channel_section
X10  t1_09 t2_09 t3_09 t1_10 t2_10 t3_10 gnd  channel_section
X11  t1_10 t2_10 t3_10 t1_11 t2_11 t3_11 gnd  channel_section
X12  t1_11 t2_11 t3_11 f1    f2    f3    gnd  channel_section
.ends channel
