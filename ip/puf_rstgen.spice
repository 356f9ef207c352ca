* ============================================================================
* puf_rstgen.spice   Reset and delayed-reset generator on the island
* ============================================================================

.subckt puf_rstgen vddi vss rst rst_cell rstd

* input buffer, rst from the logic rail
xmp1   n1        rst   vddi  vddi  sg13_lv_pmos  w=1u     l=0.13u
xmn1   n1        rst   vss   vss   sg13_lv_nmos  w=0.5u   l=0.13u

* rst_cell driver, 64 cells of P1/P2 gates and wire
* Only the falling edge is timed (start of M2), so the pull-down is the strong side.
xmp2   rst_cell  n1    vddi  vddi  sg13_lv_pmos  w=2u     l=0.13u
xmn2   rst_cell  n1    vss   vss   sg13_lv_nmos  w=4u     l=0.13u

* ----------------------------------------------------------------------------
* M2 delay, stages 3 to 7
* ----------------------------------------------------------------------------
* Minimum inverters loaded with NMOS gate capacitors. Short devices make the
* delay track the cell. The capacitors are 1.8 um long for an M2 of 7.1 ns at
* ss_cold, 4.6 ns at tt and 3.5 ns at ff_hot on the cell bench. Clearing the
* residue that DOWN leaves takes about six of the cell's M2 time constants at
* ss_cold, and with 1 um capacitors (4.4 ns) 7.5 mV remained.
* Long-channel stages were tried and hold M2 near 4 ns at every corner, which
* doubles the M2 charge at tt and ff_hot.
xmp3   n3        rst_cell  vddi  vddi  sg13_lv_pmos  w=0.3u   l=0.13u
xmn3   n3        rst_cell  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmc3   vss       n3        vss   vss   sg13_lv_nmos  w=2.8u   l=1.8u

xmp4   n4        n3    vddi  vddi  sg13_lv_pmos  w=0.3u   l=0.13u
xmn4   n4        n3    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmc4   vss       n4    vss   vss   sg13_lv_nmos  w=2.8u   l=1.8u

xmp5   n5        n4    vddi  vddi  sg13_lv_pmos  w=0.3u   l=0.13u
xmn5   n5        n4    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmc5   vss       n5    vss   vss   sg13_lv_nmos  w=2.8u   l=1.8u

xmp6   n6        n5    vddi  vddi  sg13_lv_pmos  w=0.3u   l=0.13u
xmn6   n6        n5    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmc6   vss       n6    vss   vss   sg13_lv_nmos  w=2.8u   l=1.8u

xmp7   n7        n6    vddi  vddi  sg13_lv_pmos  w=0.3u   l=0.13u
xmn7   n7        n6    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmc7   vss       n7    vss   vss   sg13_lv_nmos  w=2.8u   l=1.8u

* rstd driver, 64 cells of N3/N6 gates and wire
xmp8   rstd      n7    vddi  vddi  sg13_lv_pmos  w=1u     l=0.13u
xmn8   rstd      n7    vss   vss   sg13_lv_nmos  w=2u     l=0.13u

.ends puf_rstgen
