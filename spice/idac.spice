* ============================================================================
* idac.spice  Binary current-steering DAC with two matched outputs
* ============================================================================
.subckt idac d0 d1 d2 d3 d4 d5 iref iset1 iset2 vdda vss

* bit inverters on VDDA
* The inverted bit drives the output switch, so that an off switch has its
* gate at VDDA, above both of its terminals. A switch driven straight from
* D0..D5 would need VGS below zero at fast_hot to stay off.
xmi0p    db0    d0     vdda   vdda  sg13_lv_pmos  w=0.3u l=0.13u        $ LV oxide takes the 1.2 V bit
xmi0n    db0    d0     mi0    vss   sg13_lv_nmos  w=0.15u l=0.13u       $ stacked, minimum L leaks least
xmi0s    mi0    d0     vss    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi1p    db1    d1     vdda   vdda  sg13_lv_pmos  w=0.3u l=0.13u
xmi1n    db1    d1     mi1    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi1s    mi1    d1     vss    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi2p    db2    d2     vdda   vdda  sg13_lv_pmos  w=0.3u l=0.13u
xmi2n    db2    d2     mi2    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi2s    mi2    d2     vss    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi3p    db3    d3     vdda   vdda  sg13_lv_pmos  w=0.3u l=0.13u
xmi3n    db3    d3     mi3    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi3s    mi3    d3     vss    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi4p    db4    d4     vdda   vdda  sg13_lv_pmos  w=0.3u l=0.13u
xmi4n    db4    d4     mi4    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi4s    mi4    d4     vss    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi5p    db5    d5     vdda   vdda  sg13_lv_pmos  w=0.3u l=0.13u
xmi5n    db5    d5     mi5    vss   sg13_lv_nmos  w=0.15u l=0.13u
xmi5s    mi5    d5     vss    vss   sg13_lv_nmos  w=0.15u l=0.13u

* reference, 29 units
* IDAC is 3 nA, so one unit carries 3 nA / 29 = 0.103 nA.
xmr0     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u            $ long L for matching, VSG 0.12 V at fast_hot
xmr1     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr2     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr3     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr4     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr5     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr6     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr7     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr8     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr9     iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr10    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr11    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr12    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr13    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr14    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr15    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr16    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr17    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr18    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr19    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr20    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr21    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr22    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr23    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr24    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr25    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr26    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr27    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xmr28    iref   iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u

* ISET1, fixed 29 units
xm1f0    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f1    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f2    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f3    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f4    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f5    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f6    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f7    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f8    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f9    f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f10   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f11   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f12   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f13   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f14   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f15   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f16   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f17   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f18   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f19   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f20   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f21   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f22   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f23   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f24   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f25   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f26   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f27   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1f28   f1     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs1f     iset1  vss    f1     vdda  sg13_lv_pmos  w=0.3u l=0.3u m=29    $ same density as the bit switches

* ISET1, bit 0
xm1b0u0  n10    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs1b0    iset1  db0    n10    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=1     $ switches scale with the bit, so every unit sees the same VDS
xd1b0    vss    d0     n10    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=1     $ dump while the bit is low

* ISET1, bit 1
xm1b1u0  n11    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b1u1  n11    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs1b1    iset1  db1    n11    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=2
xd1b1    vss    d1     n11    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=2

* ISET1, bit 2
xm1b2u0  n12    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b2u1  n12    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b2u2  n12    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b2u3  n12    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs1b2    iset1  db2    n12    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=4
xd1b2    vss    d2     n12    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=4

* ISET1, bit 3
xm1b3u0  n13    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b3u1  n13    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b3u2  n13    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b3u3  n13    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b3u4  n13    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b3u5  n13    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b3u6  n13    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b3u7  n13    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs1b3    iset1  db3    n13    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=8
xd1b3    vss    d3     n13    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=8

* ISET1, bit 4
xm1b4u0  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u1  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u2  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u3  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u4  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u5  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u6  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u7  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u8  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u9  n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u10 n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u11 n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u12 n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u13 n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u14 n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b4u15 n14    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs1b4    iset1  db4    n14    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=16
xd1b4    vss    d4     n14    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=16

* ISET1, bit 5
xm1b5u0  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u1  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u2  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u3  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u4  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u5  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u6  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u7  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u8  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u9  n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u10 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u11 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u12 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u13 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u14 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u15 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u16 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u17 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u18 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u19 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u20 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u21 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u22 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u23 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u24 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u25 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u26 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u27 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u28 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u29 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u30 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm1b5u31 n15    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs1b5    iset1  db5    n15    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=32
xd1b5    vss    d5     n15    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=32

* ISET2, fixed 29 units
xm2f0    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f1    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f2    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f3    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f4    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f5    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f6    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f7    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f8    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f9    f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f10   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f11   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f12   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f13   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f14   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f15   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f16   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f17   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f18   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f19   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f20   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f21   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f22   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f23   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f24   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f25   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f26   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f27   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2f28   f2     iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs2f     iset2  vss    f2     vdda  sg13_lv_pmos  w=0.3u l=0.3u m=29

* ISET2, bit 0
xm2b0u0  n20    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs2b0    iset2  db0    n20    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=1
xd2b0    vss    d0     n20    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=1

* ISET2, bit 1
xm2b1u0  n21    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b1u1  n21    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs2b1    iset2  db1    n21    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=2
xd2b1    vss    d1     n21    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=2

* ISET2, bit 2
xm2b2u0  n22    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b2u1  n22    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b2u2  n22    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b2u3  n22    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs2b2    iset2  db2    n22    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=4
xd2b2    vss    d2     n22    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=4

* ISET2, bit 3
xm2b3u0  n23    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b3u1  n23    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b3u2  n23    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b3u3  n23    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b3u4  n23    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b3u5  n23    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b3u6  n23    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b3u7  n23    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs2b3    iset2  db3    n23    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=8
xd2b3    vss    d3     n23    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=8

* ISET2, bit 4
xm2b4u0  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u1  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u2  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u3  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u4  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u5  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u6  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u7  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u8  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u9  n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u10 n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u11 n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u12 n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u13 n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u14 n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b4u15 n24    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs2b4    iset2  db4    n24    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=16
xd2b4    vss    d4     n24    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=16

* ISET2, bit 5
xm2b5u0  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u1  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u2  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u3  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u4  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u5  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u6  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u7  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u8  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u9  n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u10 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u11 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u12 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u13 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u14 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u15 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u16 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u17 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u18 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u19 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u20 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u21 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u22 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u23 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u24 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u25 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u26 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u27 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u28 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u29 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u30 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xm2b5u31 n25    iref   vdda   vdda  sg13_lv_pmos  w=1u l=30u
xs2b5    iset2  db5    n25    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=32
xd2b5    vss    d5     n25    vdda  sg13_lv_pmos  w=0.3u l=0.3u m=32

* shared n-well
xdw      vdda   vss    cparasitic c=746f                                  $ n-well, 213 units of 1u x 30u and the switches

* wire loads
xcw1     iref   vss    cparasitic c=5f
xcw2     iset1  vss    cparasitic c=5f
xcw3     iset2  vss    cparasitic c=5f
.ends idac
