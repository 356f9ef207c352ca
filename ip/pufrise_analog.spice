* ============================================================================
* pufrise_analog.spice   Analog blocks of pufrise, wired
* ============================================================================

.include puf_array.spice

.subckt pufrise_analog vdda vss ibias hdr_en rst
+ row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7
+ le pg dout

* island supply
xhdr   vdda  vss  ibias  hdr_en  vddi  puf_header
xpg    vdda  vss  vddi   pg      puf_pgood

* core
xrg    vddi  vss  rst  rst_cell  rstd  puf_rstgen
xarr   vddi  vss  rst_cell  rstd
+      row0 row1 row2 row3 row4 row5 row6 row7
+      bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7  puf_array

* read-out
xmux   vdda  vss  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+      col0 col1 col2 col3 col4 col5 col6 col7  rbl  puf_colmux
xlat   vdda  vss  rbl  le  dout  puf_latch

* wires between blocks
* About 100 um of Metal2 each at 0.1 fF/um, beside the array.
xcwpg  pg     vss  cparasitic  c=10f
xcwdo  dout   vss  cparasitic  c=10f
xcwrs  rst    vss  cparasitic  c=10f

.ends pufrise_analog
