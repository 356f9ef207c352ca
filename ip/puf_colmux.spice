* ============================================================================
* puf_colmux.spice   Column select drivers and read bit-line mux
* ============================================================================

.subckt puf_colmux vdda vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 col0 col1 col2 col3 col4 col5 col6 col7 rbl

* col arrives at the vddd level and is rebuffered on vdda. With vddd 0.24 V under
* vdda the first PMOS is only weakly off while its column is selected, which costs
* a small current during READ and none in sleep, where every col is low.
* The pass gates are kept small because the cell's read buffer sets the bit-line
* slew, while each pass gate adds junction load to rbl.

* column 0
xmp0a  colb0  col0   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn0a  colb0  col0   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmp0b  cols0  colb0  vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn0b  cols0  colb0  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmn0t  bl0    cols0  rbl   vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmp0t  bl0    colb0  rbl   vdda  sg13_lv_pmos  w=0.30u  l=0.13u

* column 1
xmp1a  colb1  col1   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn1a  colb1  col1   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmp1b  cols1  colb1  vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn1b  cols1  colb1  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmn1t  bl1    cols1  rbl   vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmp1t  bl1    colb1  rbl   vdda  sg13_lv_pmos  w=0.30u  l=0.13u

* column 2
xmp2a  colb2  col2   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn2a  colb2  col2   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmp2b  cols2  colb2  vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn2b  cols2  colb2  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmn2t  bl2    cols2  rbl   vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmp2t  bl2    colb2  rbl   vdda  sg13_lv_pmos  w=0.30u  l=0.13u

* column 3
xmp3a  colb3  col3   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn3a  colb3  col3   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmp3b  cols3  colb3  vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn3b  cols3  colb3  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmn3t  bl3    cols3  rbl   vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmp3t  bl3    colb3  rbl   vdda  sg13_lv_pmos  w=0.30u  l=0.13u

* column 4
xmp4a  colb4  col4   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn4a  colb4  col4   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmp4b  cols4  colb4  vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn4b  cols4  colb4  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmn4t  bl4    cols4  rbl   vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmp4t  bl4    colb4  rbl   vdda  sg13_lv_pmos  w=0.30u  l=0.13u

* column 5
xmp5a  colb5  col5   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn5a  colb5  col5   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmp5b  cols5  colb5  vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn5b  cols5  colb5  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmn5t  bl5    cols5  rbl   vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmp5t  bl5    colb5  rbl   vdda  sg13_lv_pmos  w=0.30u  l=0.13u

* column 6
xmp6a  colb6  col6   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn6a  colb6  col6   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmp6b  cols6  colb6  vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn6b  cols6  colb6  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmn6t  bl6    cols6  rbl   vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmp6t  bl6    colb6  rbl   vdda  sg13_lv_pmos  w=0.30u  l=0.13u

* column 7
xmp7a  colb7  col7   vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn7a  colb7  col7   vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmp7b  cols7  colb7  vdda  vdda  sg13_lv_pmos  w=0.30u  l=0.13u
xmn7b  cols7  colb7  vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmn7t  bl7    cols7  rbl   vss   sg13_lv_nmos  w=0.30u  l=0.13u
xmp7t  bl7    colb7  rbl   vdda  sg13_lv_pmos  w=0.30u  l=0.13u

* wire loads
* rbl runs across the eight columns (about 40 um at 0.15 fF/um). Each local
* select net is a few microns of metal 1 (1 fF).
xcwrbl  rbl  vss  cparasitic  c=6f
xcwb0   colb0  vss  cparasitic  c=1f
xcws0   cols0  vss  cparasitic  c=1f
xcwb1   colb1  vss  cparasitic  c=1f
xcws1   cols1  vss  cparasitic  c=1f
xcwb2   colb2  vss  cparasitic  c=1f
xcws2   cols2  vss  cparasitic  c=1f
xcwb3   colb3  vss  cparasitic  c=1f
xcws3   cols3  vss  cparasitic  c=1f
xcwb4   colb4  vss  cparasitic  c=1f
xcws4   cols4  vss  cparasitic  c=1f
xcwb5   colb5  vss  cparasitic  c=1f
xcws5   cols5  vss  cparasitic  c=1f
xcwb6   colb6  vss  cparasitic  c=1f
xcws6   cols6  vss  cparasitic  c=1f
xcwb7   colb7  vss  cparasitic  c=1f
xcws7   cols7  vss  cparasitic  c=1f

.ends puf_colmux
