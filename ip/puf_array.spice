* ============================================================================
* puf_array.spice   8 by 8 PUF array with dummy ring and word-line drivers
* ============================================================================

.subckt puf_array vddi vss rst rstd row0 row1 row2 row3 row4 row5 row6 row7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* Grid rows and columns 0 and 9 are the dummy ring. Cell xc<r>_<c> holds bit
* 8r + c. Instances follow the grid row by row with the ring cells in place,
* because ngspice draws mismatch in netlist order and the tile and model
* benches rely on this order. Ring cells keep rst and rstd at vddi and their
* word line off, so they never evaluate. Ring cells above and below a column
* load its bit line, and the side columns load local nets (bldl, bldr).

* grid row 0
xd0     vddi vss vddi vddi vss vddi bldl     puf_cell
xd1     vddi vss vddi vddi vss vddi bl0      puf_cell
xd2     vddi vss vddi vddi vss vddi bl1      puf_cell
xd3     vddi vss vddi vddi vss vddi bl2      puf_cell
xd4     vddi vss vddi vddi vss vddi bl3      puf_cell
xd5     vddi vss vddi vddi vss vddi bl4      puf_cell
xd6     vddi vss vddi vddi vss vddi bl5      puf_cell
xd7     vddi vss vddi vddi vss vddi bl6      puf_cell
xd8     vddi vss vddi vddi vss vddi bl7      puf_cell
xd9     vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 1
xd10    vddi vss vddi vddi vss vddi bldl     puf_cell
xc0_0   vddi vss rst  rstd wl0 wlb0 bl0      puf_cell
xc0_1   vddi vss rst  rstd wl0 wlb0 bl1      puf_cell
xc0_2   vddi vss rst  rstd wl0 wlb0 bl2      puf_cell
xc0_3   vddi vss rst  rstd wl0 wlb0 bl3      puf_cell
xc0_4   vddi vss rst  rstd wl0 wlb0 bl4      puf_cell
xc0_5   vddi vss rst  rstd wl0 wlb0 bl5      puf_cell
xc0_6   vddi vss rst  rstd wl0 wlb0 bl6      puf_cell
xc0_7   vddi vss rst  rstd wl0 wlb0 bl7      puf_cell
xd11    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 2
xd12    vddi vss vddi vddi vss vddi bldl     puf_cell
xc1_0   vddi vss rst  rstd wl1 wlb1 bl0      puf_cell
xc1_1   vddi vss rst  rstd wl1 wlb1 bl1      puf_cell
xc1_2   vddi vss rst  rstd wl1 wlb1 bl2      puf_cell
xc1_3   vddi vss rst  rstd wl1 wlb1 bl3      puf_cell
xc1_4   vddi vss rst  rstd wl1 wlb1 bl4      puf_cell
xc1_5   vddi vss rst  rstd wl1 wlb1 bl5      puf_cell
xc1_6   vddi vss rst  rstd wl1 wlb1 bl6      puf_cell
xc1_7   vddi vss rst  rstd wl1 wlb1 bl7      puf_cell
xd13    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 3
xd14    vddi vss vddi vddi vss vddi bldl     puf_cell
xc2_0   vddi vss rst  rstd wl2 wlb2 bl0      puf_cell
xc2_1   vddi vss rst  rstd wl2 wlb2 bl1      puf_cell
xc2_2   vddi vss rst  rstd wl2 wlb2 bl2      puf_cell
xc2_3   vddi vss rst  rstd wl2 wlb2 bl3      puf_cell
xc2_4   vddi vss rst  rstd wl2 wlb2 bl4      puf_cell
xc2_5   vddi vss rst  rstd wl2 wlb2 bl5      puf_cell
xc2_6   vddi vss rst  rstd wl2 wlb2 bl6      puf_cell
xc2_7   vddi vss rst  rstd wl2 wlb2 bl7      puf_cell
xd15    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 4
xd16    vddi vss vddi vddi vss vddi bldl     puf_cell
xc3_0   vddi vss rst  rstd wl3 wlb3 bl0      puf_cell
xc3_1   vddi vss rst  rstd wl3 wlb3 bl1      puf_cell
xc3_2   vddi vss rst  rstd wl3 wlb3 bl2      puf_cell
xc3_3   vddi vss rst  rstd wl3 wlb3 bl3      puf_cell
xc3_4   vddi vss rst  rstd wl3 wlb3 bl4      puf_cell
xc3_5   vddi vss rst  rstd wl3 wlb3 bl5      puf_cell
xc3_6   vddi vss rst  rstd wl3 wlb3 bl6      puf_cell
xc3_7   vddi vss rst  rstd wl3 wlb3 bl7      puf_cell
xd17    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 5
xd18    vddi vss vddi vddi vss vddi bldl     puf_cell
xc4_0   vddi vss rst  rstd wl4 wlb4 bl0      puf_cell
xc4_1   vddi vss rst  rstd wl4 wlb4 bl1      puf_cell
xc4_2   vddi vss rst  rstd wl4 wlb4 bl2      puf_cell
xc4_3   vddi vss rst  rstd wl4 wlb4 bl3      puf_cell
xc4_4   vddi vss rst  rstd wl4 wlb4 bl4      puf_cell
xc4_5   vddi vss rst  rstd wl4 wlb4 bl5      puf_cell
xc4_6   vddi vss rst  rstd wl4 wlb4 bl6      puf_cell
xc4_7   vddi vss rst  rstd wl4 wlb4 bl7      puf_cell
xd19    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 6
xd20    vddi vss vddi vddi vss vddi bldl     puf_cell
xc5_0   vddi vss rst  rstd wl5 wlb5 bl0      puf_cell
xc5_1   vddi vss rst  rstd wl5 wlb5 bl1      puf_cell
xc5_2   vddi vss rst  rstd wl5 wlb5 bl2      puf_cell
xc5_3   vddi vss rst  rstd wl5 wlb5 bl3      puf_cell
xc5_4   vddi vss rst  rstd wl5 wlb5 bl4      puf_cell
xc5_5   vddi vss rst  rstd wl5 wlb5 bl5      puf_cell
xc5_6   vddi vss rst  rstd wl5 wlb5 bl6      puf_cell
xc5_7   vddi vss rst  rstd wl5 wlb5 bl7      puf_cell
xd21    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 7
xd22    vddi vss vddi vddi vss vddi bldl     puf_cell
xc6_0   vddi vss rst  rstd wl6 wlb6 bl0      puf_cell
xc6_1   vddi vss rst  rstd wl6 wlb6 bl1      puf_cell
xc6_2   vddi vss rst  rstd wl6 wlb6 bl2      puf_cell
xc6_3   vddi vss rst  rstd wl6 wlb6 bl3      puf_cell
xc6_4   vddi vss rst  rstd wl6 wlb6 bl4      puf_cell
xc6_5   vddi vss rst  rstd wl6 wlb6 bl5      puf_cell
xc6_6   vddi vss rst  rstd wl6 wlb6 bl6      puf_cell
xc6_7   vddi vss rst  rstd wl6 wlb6 bl7      puf_cell
xd23    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 8
xd24    vddi vss vddi vddi vss vddi bldl     puf_cell
xc7_0   vddi vss rst  rstd wl7 wlb7 bl0      puf_cell
xc7_1   vddi vss rst  rstd wl7 wlb7 bl1      puf_cell
xc7_2   vddi vss rst  rstd wl7 wlb7 bl2      puf_cell
xc7_3   vddi vss rst  rstd wl7 wlb7 bl3      puf_cell
xc7_4   vddi vss rst  rstd wl7 wlb7 bl4      puf_cell
xc7_5   vddi vss rst  rstd wl7 wlb7 bl5      puf_cell
xc7_6   vddi vss rst  rstd wl7 wlb7 bl6      puf_cell
xc7_7   vddi vss rst  rstd wl7 wlb7 bl7      puf_cell
xd25    vddi vss vddi vddi vss vddi bldr     puf_cell

* grid row 9
xd26    vddi vss vddi vddi vss vddi bldl     puf_cell
xd27    vddi vss vddi vddi vss vddi bl0      puf_cell
xd28    vddi vss vddi vddi vss vddi bl1      puf_cell
xd29    vddi vss vddi vddi vss vddi bl2      puf_cell
xd30    vddi vss vddi vddi vss vddi bl3      puf_cell
xd31    vddi vss vddi vddi vss vddi bl4      puf_cell
xd32    vddi vss vddi vddi vss vddi bl5      puf_cell
xd33    vddi vss vddi vddi vss vddi bl6      puf_cell
xd34    vddi vss vddi vddi vss vddi bl7      puf_cell
xd35    vddi vss vddi vddi vss vddi bldr     puf_cell

* ----------------------------------------------------------------------------
* Word-line drivers
* ----------------------------------------------------------------------------
* row<r> comes from the logic rail and is rebuffered on vddi.

xmwp0   wlb0  row0  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmwn0   wlb0  row0  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmbp0   wl0   wlb0  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmbn0   wl0   wlb0  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

xmwp1   wlb1  row1  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmwn1   wlb1  row1  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmbp1   wl1   wlb1  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmbn1   wl1   wlb1  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

xmwp2   wlb2  row2  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmwn2   wlb2  row2  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmbp2   wl2   wlb2  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmbn2   wl2   wlb2  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

xmwp3   wlb3  row3  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmwn3   wlb3  row3  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmbp3   wl3   wlb3  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmbn3   wl3   wlb3  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

xmwp4   wlb4  row4  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmwn4   wlb4  row4  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmbp4   wl4   wlb4  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmbn4   wl4   wlb4  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

xmwp5   wlb5  row5  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmwn5   wlb5  row5  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmbp5   wl5   wlb5  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmbn5   wl5   wlb5  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

xmwp6   wlb6  row6  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmwn6   wlb6  row6  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmbp6   wl6   wlb6  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmbn6   wl6   wlb6  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

xmwp7   wlb7  row7  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmwn7   wlb7  row7  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u
xmbp7   wl7   wlb7  vddi  vddi  sg13_lv_pmos  w=0.6u  l=0.13u
xmbn7   wl7   wlb7  vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimated for a 9 um by 6 um cell pitch and 0.2 fF/um of minimum-width
* metal with neighbours. rst and rstd run along the 8 active rows (90 um
* each) and a 60 um spine, word lines cross 10 cells and bit lines 10 rows.
xcwrst    rst   vss  cparasitic  c=156f
xcwrstd   rstd  vss  cparasitic  c=156f
xcwl0     wl0   vss  cparasitic  c=18f
xcwlb0    wlb0  vss  cparasitic  c=18f
xcwl1     wl1   vss  cparasitic  c=18f
xcwlb1    wlb1  vss  cparasitic  c=18f
xcwl2     wl2   vss  cparasitic  c=18f
xcwlb2    wlb2  vss  cparasitic  c=18f
xcwl3     wl3   vss  cparasitic  c=18f
xcwlb3    wlb3  vss  cparasitic  c=18f
xcwl4     wl4   vss  cparasitic  c=18f
xcwlb4    wlb4  vss  cparasitic  c=18f
xcwl5     wl5   vss  cparasitic  c=18f
xcwlb5    wlb5  vss  cparasitic  c=18f
xcwl6     wl6   vss  cparasitic  c=18f
xcwlb6    wlb6  vss  cparasitic  c=18f
xcwl7     wl7   vss  cparasitic  c=18f
xcwlb7    wlb7  vss  cparasitic  c=18f
xcbl0     bl0   vss  cparasitic  c=12f
xcbl1     bl1   vss  cparasitic  c=12f
xcbl2     bl2   vss  cparasitic  c=12f
xcbl3     bl3   vss  cparasitic  c=12f
xcbl4     bl4   vss  cparasitic  c=12f
xcbl5     bl5   vss  cparasitic  c=12f
xcbl6     bl6   vss  cparasitic  c=12f
xcbl7     bl7   vss  cparasitic  c=12f

.ends puf_array
