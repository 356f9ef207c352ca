* ============================================================================
* puf_latch.spice   Read latch with output buffer
* ============================================================================

.subckt puf_latch vdda vss rbl le dout

* le rebuffered on vdda
xmple1  leb   le    vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmnle1  leb   le    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmple2  lep   leb   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmnle2  lep   leb   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u

* input clocked inverter, on while le is high
* rbl floats whenever no column is selected. The enable devices are in series with
* the data devices, so a mid-rail rbl draws no current while le is low.
xmpd    npd   rbl   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmpe    x     leb   npd   vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmne    x     lep   nnd   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmnd    nnd   rbl   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u

* storage inverter
xmps    y     x     vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmns    y     x     vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u

* feedback clocked inverter, on while le is low
xmpf    npf   y     vdda  vdda  sg13_lv_pmos  w=0.15u  l=0.13u
xmpfe   x     lep   npf   vdda  sg13_lv_pmos  w=0.15u  l=0.13u
xmnfe   x     leb   nnf   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmnf    nnf   y     vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u

* output buffer, drives the wire to the sequencer
xmpo    dout  x     vdda  vdda  sg13_lv_pmos  w=1.00u  l=0.13u
xmno    dout  x     vss   vss   sg13_lv_nmos  w=0.50u  l=0.13u

* wire loads
* Local nets inside the latch, a few microns of metal 1 each.
xcwleb  leb   vss   cparasitic  c=1f
xcwlep  lep   vss   cparasitic  c=1f
xcwx    x     vss   cparasitic  c=1f
xcwy    y     vss   cparasitic  c=0.5f

.ends puf_latch
