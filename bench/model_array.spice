* ============================================================================
* model_array.spice   pufrise_analog blocks with a read path per column
* ============================================================================

* The blocks, wiring and wire loads of pufrise_analog, in its order, except
* that each column has its own column mux and latch. Mux j has only bl<j> on
* its input j and only that column selected, so every bit line carries one
* mux gate as in the macro, and a row is read in one latch cycle instead of
* eight. rstd_cells is the array's delayed reset, tied to rstd by the bench
* or held by it.

.include ../ip/puf_array.spice

.subckt model_array vdda vss ibias hdr_en rst rstd rstd_cells vddi
+ row0 row1 row2 row3 row4 row5 row6 row7 sel le pg
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7

* island supply
xhdr   vdda  vss  ibias  hdr_en  vddi  puf_header
xpg    vdda  vss  vddi   pg      puf_pgood

* core
xrg    vddi  vss  rst  rst_cell  rstd  puf_rstgen
xarr   vddi  vss  rst_cell  rstd_cells
+      row0 row1 row2 row3 row4 row5 row6 row7
+      bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7  puf_array

* read-out, one path per column
xmux0  vdda  vss  bl0   id0a  id0b  id0c  id0d  id0e  id0f  id0g
+      sel   vss  vss   vss   vss   vss   vss   vss   rbl0  puf_colmux
xlat0  vdda  vss  rbl0  le    dout0  puf_latch
xmux1  vdda  vss  id1a  bl1   id1b  id1c  id1d  id1e  id1f  id1g
+      vss   sel  vss   vss   vss   vss   vss   vss   rbl1  puf_colmux
xlat1  vdda  vss  rbl1  le    dout1  puf_latch
xmux2  vdda  vss  id2a  id2b  bl2   id2c  id2d  id2e  id2f  id2g
+      vss   vss  sel   vss   vss   vss   vss   vss   rbl2  puf_colmux
xlat2  vdda  vss  rbl2  le    dout2  puf_latch
xmux3  vdda  vss  id3a  id3b  id3c  bl3   id3d  id3e  id3f  id3g
+      vss   vss  vss   sel   vss   vss   vss   vss   rbl3  puf_colmux
xlat3  vdda  vss  rbl3  le    dout3  puf_latch
xmux4  vdda  vss  id4a  id4b  id4c  id4d  bl4   id4e  id4f  id4g
+      vss   vss  vss   vss   sel   vss   vss   vss   rbl4  puf_colmux
xlat4  vdda  vss  rbl4  le    dout4  puf_latch
xmux5  vdda  vss  id5a  id5b  id5c  id5d  id5e  bl5   id5f  id5g
+      vss   vss  vss   vss   vss   sel   vss   vss   rbl5  puf_colmux
xlat5  vdda  vss  rbl5  le    dout5  puf_latch
xmux6  vdda  vss  id6a  id6b  id6c  id6d  id6e  id6f  bl6   id6g
+      vss   vss  vss   vss   vss   vss   sel   vss   rbl6  puf_colmux
xlat6  vdda  vss  rbl6  le    dout6  puf_latch
xmux7  vdda  vss  id7a  id7b  id7c  id7d  id7e  id7f  id7g  bl7
+      vss   vss  vss   vss   vss   vss   vss   sel   rbl7  puf_colmux
xlat7  vdda  vss  rbl7  le    dout7  puf_latch

* wires between blocks, as in pufrise_analog
xcwpg  pg     vss  cparasitic  c=10f
xcwrs  rst    vss  cparasitic  c=10f
xcwd0  dout0  vss  cparasitic  c=10f
xcwd1  dout1  vss  cparasitic  c=10f
xcwd2  dout2  vss  cparasitic  c=10f
xcwd3  dout3  vss  cparasitic  c=10f
xcwd4  dout4  vss  cparasitic  c=10f
xcwd5  dout5  vss  cparasitic  c=10f
xcwd6  dout6  vss  cparasitic  c=10f
xcwd7  dout7  vss  cparasitic  c=10f

.ends model_array
