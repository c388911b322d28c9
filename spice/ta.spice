* ============================================================================
* ta.spice  Linearised bulk-driven transconductor
* ============================================================================
.subckt ta inp inn o iset vdda vss

* set current
xmb    iset iset vss  vss  sg13_lv_nmos w=1u   l=8u   $ ISET input
xm3    d1   iset vss  vss  sg13_lv_nmos w=1u   l=8u
xm4    d2   iset vss  vss  sg13_lv_nmos w=1u   l=8u

* input pair, own wells, diode-connected
xm1    d1   d1   vdda inp  sg13_lv_pmos w=4u   l=4u
xm2    d2   d2   vdda inn  sg13_lv_pmos w=4u   l=4u
xr     d1   d2   vss  rhigh w=0.5u l=1800u          $ near 1/gm of M1 at 6 nA

* output copies, gates crossed, self-cascoded
xm5    e5   d2   vdda inp  sg13_lv_pmos w=3.5u l=4u   $ narrower than M1, sets 44 nS
xm5c   e    d2   e5   inp  sg13_lv_pmos w=3.5u l=1u
xm6    o6   d1   vdda inn  sg13_lv_pmos w=3.5u l=4u
xm6c   o    d1   o6   inn  sg13_lv_pmos w=3.5u l=1u   $ gm ro above 50

* output mirror, self-cascoded
xm7    e7   e    vss  vss  sg13_lv_nmos w=1u   l=8u
xm7c   e    e    e7   vss  sg13_lv_nmos w=4u   l=2u
xm8    o8   e    vss  vss  sg13_lv_nmos w=1u   l=8u
xm8c   o    e    o8   vss  sg13_lv_nmos w=4u   l=2u

* wells and wire loads
xdwp   inp  vss  cparasitic c=31f   $ n-well, 12u x 10u
xdwn   inn  vss  cparasitic c=31f   $ n-well, 12u x 10u
xcwo   o    vss  cparasitic c=5f
.ends ta
