* ============================================================================
* drv.spice  Low-leakage inverter on VDDD
* ============================================================================
.subckt drv a y vddd vss
* Keep the pMOS gate small, because at VDDD gate tunnelling through a longer
* device costs more than its subthreshold leakage saves.
xmp   y  a vddd vddd sg13_lv_pmos w=0.15u l=0.5u
xmn1  y  a m    vss  sg13_lv_nmos w=0.15u l=0.13u  $ stacked pair, minimum L leaks least
xmn2  m  a vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* well
xdw   vddd vss cparasitic c=8f    $ n-well, 3u x 3u
.ends drv
