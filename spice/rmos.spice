* ============================================================================
* rmos.spice  Antiparallel pMOS pseudo-resistor in cutoff
* ============================================================================
* Each device sits in a well tied to its own gate, so the pair is symmetric
* and I(V) is odd. The parent places the well diodes of both wells.
.subckt rmos a b
xma b a a a sg13_lv_pmos w=2u l=1u    $ a few GOhm at tt
xmb a b b b sg13_lv_pmos w=2u l=1u
.ends rmos
