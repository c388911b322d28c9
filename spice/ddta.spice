* ============================================================================
* ddta.spice  Differential difference transconductance amplifier leaf cell
* ============================================================================
.subckt ddta y1 y2 y3 y4 fb w o ib iset vdda vss
xcc    y1 y2 y3 fb w ib vdda vss  ddcc
xgm    w  y4 o  iset  vdda vss    ta
.ends ddta
