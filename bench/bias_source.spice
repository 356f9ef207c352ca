* ============================================================================
* bias_source.spice   Bench bias source for the ibias pin
* ============================================================================

* The pin is fed from a kit PMOS mirror, as from a real bias generator, so it
* rises no higher than vbias when the macro stops sinking. The 1 uA reference
* is a bench source on its own supply vbref, outside the macro, and only the
* output branch on vbias is counted.

.subckt bias_source ibias vbias vbref  ibias_a=1u
iref   bref   0      {ibias_a}
xmbr   bref   bref   vbref  vbref  sg13_lv_pmos  w=2u  l=2u
xmbo   ibias  bref   vbias  vbias  sg13_lv_pmos  w=2u  l=2u
.ends bias_source
