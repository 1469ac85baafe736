* chan_4mm: three coupled interposer traces, 4 mm, aggressor-victim-aggressor

* Per-millimetre values of one trace with quiet neighbours (RDL copper, about
* 2.2 um x 1.5 um, in oxide over the interposer's silicon):
*   DC resistance          5.3 ohm/mm, rising about as Rdc*sqrt(1 + f/2 GHz)
*   external inductance    0.33 nH/mm, mutual to each neighbour k = 0.10
*   capacitance at low f   0.170 pF/mm (0.150 to ground, 0.010 to each neighbour)
*   dielectric loss        tan delta about 0.015 from 0.3 to 30 GHz
*   Z0 about 54 ohm at 10 GHz and 87 ohm at 1 GHz (R near wL there), delay 8.7 ps/mm
*
* Loss definition: 2.0 dB is |S21| of the victim at 1 GHz between 50 ohm ports at
* its near and far bumps, with the 200 fF end capacitances included and every
* aggressor port terminated in 50 ohm.
*
* Each end of each trace carries 200 fF to ground in all:
*   micro-bump and interposer landing pad       35 fF
*   die pad on top metal with its via stack      55 fF
*   ESD diodes diodevdd_2kv and diodevss_2kv     65 fF  (cj0 times area, zero bias)
*   IO cell wiring and guard ring to the pad     45 fF

* One 0.1 mm section, values per mm (shunt R in ohm mm)
.subckt chan_seg a1i vi a2i a1o vo a2o gnd
.param seg = 0.1
.param rdc = 5.3 linf = 0.33n
.param rs1 = 2.288 ls1 = 0.3035n
.param rs2 = 12.28 ls2 = 0.1954n
.param cg = 0.1414p cm = 0.010p
.param cd1 = 4.861f rd1 = 32.74k
.param cd2 = 3.731f rd2 = 2.844k
.param kl = 0.10 kl2 = 0.02

* aggressor 1
ra1   a1i  a1r  {rdc*seg}
la1   a1r  a1l  {linf*seg}
ra1s1 a1l  a1s  {rs1*seg}
la1s1 a1l  a1s  {ls1*seg}
ra1s2 a1s  a1o  {rs2*seg}
la1s2 a1s  a1o  {ls2*seg}
ca1   a1o  gnd  {cg*seg}
ca1x  a1o  gnd  {cm*seg}
ra1d1 a1o  a1d1 {rd1/seg}
ca1d1 a1d1 gnd  {cd1*seg}
ra1d2 a1o  a1d2 {rd2/seg}
ca1d2 a1d2 gnd  {cd2*seg}

* victim
rv    vi   vr   {rdc*seg}
lv    vr   vl   {linf*seg}
rvs1  vl   vs   {rs1*seg}
lvs1  vl   vs   {ls1*seg}
rvs2  vs   vo   {rs2*seg}
lvs2  vs   vo   {ls2*seg}
cv    vo   gnd  {cg*seg}
rvd1  vo   vd1  {rd1/seg}
cvd1  vd1  gnd  {cd1*seg}
rvd2  vo   vd2  {rd2/seg}
cvd2  vd2  gnd  {cd2*seg}

* aggressor 2
ra2   a2i  a2r  {rdc*seg}
la2   a2r  a2l  {linf*seg}
ra2s1 a2l  a2s  {rs1*seg}
la2s1 a2l  a2s  {ls1*seg}
ra2s2 a2s  a2o  {rs2*seg}
la2s2 a2s  a2o  {ls2*seg}
ca2   a2o  gnd  {cg*seg}
ca2x  a2o  gnd  {cm*seg}
ra2d1 a2o  a2d1 {rd1/seg}
ca2d1 a2d1 gnd  {cd1*seg}
ra2d2 a2o  a2d2 {rd2/seg}
ca2d2 a2d2 gnd  {cd2*seg}

* coupling
cm1   a1o  vo   {cm*seg}
cm2   vo   a2o  {cm*seg}
k1    la1  lv   {kl}
k2    lv   la2  {kl}
k3    la1  la2  {kl2}
.ends chan_seg

* Bare traces, 40 sections
.subckt chan_4mm_line a1n vn a2n a1f vf a2f gnd
x1  a1n vn a2n         a1_1 v_1 a2_1      gnd chan_seg
x2  a1_1 v_1 a2_1      a1_2 v_2 a2_2      gnd chan_seg
x3  a1_2 v_2 a2_2      a1_3 v_3 a2_3      gnd chan_seg
x4  a1_3 v_3 a2_3      a1_4 v_4 a2_4      gnd chan_seg
x5  a1_4 v_4 a2_4      a1_5 v_5 a2_5      gnd chan_seg
x6  a1_5 v_5 a2_5      a1_6 v_6 a2_6      gnd chan_seg
x7  a1_6 v_6 a2_6      a1_7 v_7 a2_7      gnd chan_seg
x8  a1_7 v_7 a2_7      a1_8 v_8 a2_8      gnd chan_seg
x9  a1_8 v_8 a2_8      a1_9 v_9 a2_9      gnd chan_seg
x10 a1_9 v_9 a2_9      a1_10 v_10 a2_10   gnd chan_seg
x11 a1_10 v_10 a2_10   a1_11 v_11 a2_11   gnd chan_seg
x12 a1_11 v_11 a2_11   a1_12 v_12 a2_12   gnd chan_seg
x13 a1_12 v_12 a2_12   a1_13 v_13 a2_13   gnd chan_seg
x14 a1_13 v_13 a2_13   a1_14 v_14 a2_14   gnd chan_seg
x15 a1_14 v_14 a2_14   a1_15 v_15 a2_15   gnd chan_seg
x16 a1_15 v_15 a2_15   a1_16 v_16 a2_16   gnd chan_seg
x17 a1_16 v_16 a2_16   a1_17 v_17 a2_17   gnd chan_seg
x18 a1_17 v_17 a2_17   a1_18 v_18 a2_18   gnd chan_seg
x19 a1_18 v_18 a2_18   a1_19 v_19 a2_19   gnd chan_seg
x20 a1_19 v_19 a2_19   a1_20 v_20 a2_20   gnd chan_seg
x21 a1_20 v_20 a2_20   a1_21 v_21 a2_21   gnd chan_seg
x22 a1_21 v_21 a2_21   a1_22 v_22 a2_22   gnd chan_seg
x23 a1_22 v_22 a2_22   a1_23 v_23 a2_23   gnd chan_seg
x24 a1_23 v_23 a2_23   a1_24 v_24 a2_24   gnd chan_seg
x25 a1_24 v_24 a2_24   a1_25 v_25 a2_25   gnd chan_seg
x26 a1_25 v_25 a2_25   a1_26 v_26 a2_26   gnd chan_seg
x27 a1_26 v_26 a2_26   a1_27 v_27 a2_27   gnd chan_seg
x28 a1_27 v_27 a2_27   a1_28 v_28 a2_28   gnd chan_seg
x29 a1_28 v_28 a2_28   a1_29 v_29 a2_29   gnd chan_seg
x30 a1_29 v_29 a2_29   a1_30 v_30 a2_30   gnd chan_seg
x31 a1_30 v_30 a2_30   a1_31 v_31 a2_31   gnd chan_seg
x32 a1_31 v_31 a2_31   a1_32 v_32 a2_32   gnd chan_seg
x33 a1_32 v_32 a2_32   a1_33 v_33 a2_33   gnd chan_seg
x34 a1_33 v_33 a2_33   a1_34 v_34 a2_34   gnd chan_seg
x35 a1_34 v_34 a2_34   a1_35 v_35 a2_35   gnd chan_seg
x36 a1_35 v_35 a2_35   a1_36 v_36 a2_36   gnd chan_seg
x37 a1_36 v_36 a2_36   a1_37 v_37 a2_37   gnd chan_seg
x38 a1_37 v_37 a2_37   a1_38 v_38 a2_38   gnd chan_seg
x39 a1_38 v_38 a2_38   a1_39 v_39 a2_39   gnd chan_seg
x40 a1_39 v_39 a2_39   a1f vf a2f         gnd chan_seg
.ends chan_4mm_line

* Traces with their end capacitance
.subckt chan_4mm a1n vn a2n a1f vf a2f gnd
xline  a1n vn a2n a1f vf a2f gnd chan_4mm_line
cpa1n  a1n gnd 200f
cpvn   vn  gnd 200f
cpa2n  a2n gnd 200f
cpa1f  a1f gnd 200f
cpvf   vf  gnd 200f
cpa2f  a2f gnd 200f
.ends chan_4mm
