* ============================================================================
* puf_cell.spice   16T two-stage ramp-up PUF cell
* ============================================================================

.subckt puf_cell vddi vss rst rstd wl wlb bl

* reset pull-ups
* Long channel sets the M2 current. Longer cuts static charge but adds channel
* charge drawn from vddi at each rst fall (about 1.4 fC per device here).
xmp1   pq    rst   vddi  vddi  sg13_lv_pmos  w=0.15u  l=1.2u
xmp2   pqb   rst   vddi  vddi  sg13_lv_pmos  w=0.15u  l=1.2u

* cross-coupled pull-ups
* Wide and at 0.3u for the lowest |Vtp| at ss -40 C. With min-size devices
* M2 holds a second, latched state at 1.08 V and keeps the previous key.
xmp3   q     qb    pq    vddi  sg13_lv_pmos  w=0.6u   l=0.3u
xmp4   qb    q     pqb   vddi  sg13_lv_pmos  w=0.6u   l=0.3u

* cross-coupled pull-downs
xmn1   q     qb    vss   vss   sg13_lv_nmos  w=0.15u  l=0.3u
xmn4   qb    q     vss   vss   sg13_lv_nmos  w=0.15u  l=0.3u

* diode loads, cut by rstd
* Twelve fingers of the N1 width hold the M2 loop gain far below one at every
* corner. A ratio of 1/4 or more latches in M2 at ss_cold from a 0.3 V
* remanent start.
xmn2   q     q     nl    vss   sg13_lv_nmos  w=1.8u   l=0.3u  ng=12
xmn3   nl    rstd  vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u
xmn5   qb    qb    nlb   vss   sg13_lv_nmos  w=1.8u   l=0.3u  ng=12
xmn6   nlb   rstd  vss   vss   sg13_lv_nmos  w=0.3u   l=0.13u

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
