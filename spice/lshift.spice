* ============================================================================
* lshift.spice  Current-limited level shifter, VDDA to VDDD
* ============================================================================
.subckt lshift in inb out vdda vddd vss

* pull-downs
xmn1  a    in   vss  vss  sg13_lv_nmos w=0.3u  l=0.5u  $ strongest L for 0.45 V of gate drive
xmn2  b    inb  vss  vss  sg13_lv_nmos w=0.3u  l=0.5u

* limiters
* Short limiters keep the gate area on IN small. A long one couples most of
* the 1.2 V step at its source back onto the comparator's weak output.
xmp3  a    in   a1   vddd sg13_lv_pmos w=0.15u l=0.5u
xmp4  b    inb  b1   vddd sg13_lv_pmos w=0.15u l=0.5u

* cross-coupled loads
xmp1  a1   b    vddd vddd sg13_lv_pmos w=0.15u l=6u    $ weak, so 0.45 V on the nMOS wins
xmp2  b1   a    vddd vddd sg13_lv_pmos w=0.15u l=6u

* output
xmp5  out  a    vddd vddd sg13_lv_pmos w=0.15u l=0.5u
xmn5  out  a    m5   vss  sg13_lv_nmos w=0.15u l=0.13u
xmn6  m5   a    vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* wiring
xca   a    vss  cparasitic c=1f
xcb   b    vss  cparasitic c=1f
xca1  a1   vss  cparasitic c=1f
xcb1  b1   vss  cparasitic c=1f

* well
xdw   vddd vss  cparasitic c=16f   $ n-well, 8u x 6u
.ends lshift
