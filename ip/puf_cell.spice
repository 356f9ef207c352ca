* ============================================================================
* puf_cell.spice   16T two-stage ramp-up PUF cell
* ============================================================================

.subckt puf_cell vddi vss rst rstd wl wlb bl

* reset pull-ups
* Long channel sets the M2 current. In triode the width mismatch of 4 nm
* turns into a current-factor error, so the width is 0.3 um (1.3%). A wider
* or longer device draws so much channel charge from vddi as rst falls that
* the island sags at the start of M2 and the flips at 1.08 V double.
xmp1   pq    rst   vddi  vddi  sg13_lv_pmos  w=0.3u   l=2.4u
xmp2   pqb   rst   vddi  vddi  sg13_lv_pmos  w=0.3u   l=2.4u

* cross-coupled pull-ups
* Wide and long for a small threshold sigma (2.0 mV) and a low source-gate
* voltage. The low voltage leaves P1 a drop of well over nVt at 1.08 V and
* -40 C, so P3 stays degenerated in M2 and the decision keeps its weights.
xmp3   q     qb    pq    vddi  sg13_lv_pmos  w=2.4u   l=0.5u
xmp4   qb    q     pqb   vddi  sg13_lv_pmos  w=2.4u   l=0.5u

* cross-coupled pull-downs
* Same length as the diode loads, so both sit at the same bias in M1 and M2
* and their current ratio is the width ratio (1:4) at every corner.
xmn1   q     qb    vss   vss   sg13_lv_nmos  w=0.15u  l=0.3u
xmn4   qb    q     vss   vss   sg13_lv_nmos  w=0.15u  l=0.3u

* diode loads, cut by rstd
* Four fingers of the N1 geometry hold the loop gain near 0.4 in M2, a gain
* of about 1.7 on the load offset, and well below one in M1, where the cell
* would otherwise latch on leakage before reset is released.
xmn2   q     q     nl    vss   sg13_lv_nmos  w=0.6u   l=0.3u  ng=4
* The switch threshold sets when each load is cut, so it is kept off the
* minimum length, where the threshold rolls off with the 2 nm length mismatch.
xmn3   nl    rstd  vss   vss   sg13_lv_nmos  w=1u     l=0.3u
xmn5   qb    qb    nlb   vss   sg13_lv_nmos  w=0.6u   l=0.3u  ng=4
xmn6   nlb   rstd  vss   vss   sg13_lv_nmos  w=1u     l=0.3u

* output buffers, equal load on q and qb
* Minimum length gives the highest Vtn, which keeps crowbar current low
* while the storage nodes sit near 0.4 V in M2.
xmpa   qn    q     vddi  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmna   qn    q     vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmpb   qbn   qb    vddi  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnb   qbn   qb    vss   vss   sg13_lv_nmos  w=0.15u  l=0.13u

* bit-line gate, carries the value of q
xmnt   qbn   wl    bl    vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmpt   qbn   wlb   bl    vddi  sg13_lv_pmos  w=0.15u  l=0.13u

.ends puf_cell
