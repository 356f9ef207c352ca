* ============================================================================
* puf_cell.spice   16T two-stage ramp-up PUF cell
* ============================================================================

.subckt puf_cell vddi vss rst rstd wl wlb bl

* reset pull-ups
* Triode devices that set the M2 current. The width stays at 0.3 um, so the
* kit's 4 nm width mismatch is a 1.3% current-factor error. At 2.4 um length
* the pq node was among the slowest in M2: with these loads and P3 at
* 0.13 um, 28 mV of the previous state remained at ss_cold. At 1.2 um pq
* settles within M2.
xmp1   pq    rst   vddi  vddi  sg13_lv_pmos  w=0.3u   l=1.2u
xmp2   pqb   rst   vddi  vddi  sg13_lv_pmos  w=0.3u   l=1.2u

* cross-coupled pull-ups
* Wide and long for a threshold sigma of 2.0 mV. At 0.13 um the P3 term
* tripled from enrollment to 1.08 V and -40 C and turned the decision.
xmp3   q     qb    pq    vddi  sg13_lv_pmos  w=2.4u   l=0.5u
xmp4   qb    q     pqb   vddi  sg13_lv_pmos  w=2.4u   l=0.5u

* cross-coupled pull-downs, the term that decides
* Minimum width for the largest threshold sigma of the latch (18 mV), which
* also sets the M3 latch offset.
xmn1   q     qb    vss   vss   sg13_lv_nmos  w=0.15u  l=0.3u
xmn4   qb    q     vss   vss   sg13_lv_nmos  w=0.15u  l=0.3u

* diode loads, cut by rstd
* Four fingers of 0.6/1.2 um: four times the W/L of N1 and 64 times its
* area, so the load threshold sigma is 2.3 mV against N1's 18 mV. Sixteen
* fingers of the N1 geometry (0.15/0.3 um) left the loads 13% of the decision.
xmn2   q     q     nl    vss   sg13_lv_nmos  w=2.4u   l=1.2u  ng=4
* The switch threshold sets when each load is cut, so it is kept off the
* minimum length, where the threshold rolls off with the 2 nm length mismatch.
xmn3   nl    rstd  vss   vss   sg13_lv_nmos  w=1u     l=0.3u
xmn5   qb    qb    nlb   vss   sg13_lv_nmos  w=2.4u   l=1.2u  ng=4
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
