puf_cell testbench: one cell with its reset generator, M2, M3, read and remanence
* ============================================================================
* cell.sp   One puf_cell driven by puf_rstgen on a fed island
* ============================================================================

.include ../ip/puf_cell.spice
.include ../ip/puf_rstgen.spice

* storage-node start: common level and q - qb, set per run below
.param vstart_cm = 0
.param vstart_dv = 0
.ic v(xdut.q)={vstart_cm + max(vstart_dv, 0)} v(xdut.qb)={vstart_cm - min(vstart_dv, 0)}

* ----------------------------------------------------------------------------
* Island feed
* ----------------------------------------------------------------------------
* 0.5 pF stands in for this cell's share of the island decoupling and the
* rest of the array, so the feed resistor does not set the M2 level.
vsup   vfeed  0      {vdd}
rfeed  vfeed  vddi   100
xcdec  vddi   0      cap_cmim  w=18u  l=18u

* cell supply taken through an ammeter for the charge figure
vicell vddi   vddc   0

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
vrst   rsrc   0      pwl(0 {vdd} 0.5n {vdd} 0.58n 0)
rrst   rsrc   rst    1k
xrg    vddi   0      rst  rst_cell  rstd  puf_rstgen

* other 63 cells on rst_cell and rstd, plus wire
* 2.7 fF (rst) and 1.1 fF (rstd) of gate charge per cell per volt, and the
* 156 fF wire estimate of puf_array on each
xcrst  rst_cell  0   cparasitic  c=326f
xcrstd rstd      0   cparasitic  c=225f

* ----------------------------------------------------------------------------
* Word line and bit line
* ----------------------------------------------------------------------------
vwl    wsrc   0      pwl(0 0 25n 0 25.08n {vdd})
rwl    wsrc   wl     1k
vwlb   wbsrc  0      pwl(0 {vdd} 25n {vdd} 25.08n 0)
rwlb   wbsrc  wlb    1k

* nine idle transmission gates of the column, 60 um of wire, mux junction
xmnt1  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt1  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnt2  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt2  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnt3  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt3  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnt4  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt4  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnt5  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt5  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnt6  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt6  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnt7  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt7  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnt8  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt8  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmnt9  0  0     bl  0     sg13_lv_nmos  w=0.15u  l=0.13u
xmpt9  0  vddi  bl  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xcbl   bl     0      cparasitic  c=15f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vddc   0      rst_cell  rstd  wl  wlb  bl  puf_cell

.control
save v(vddi) v(rst_cell) v(rstd) v(xdut.q) v(xdut.qb) v(bl) i(vicell)

* ----------------------------------------------------------------------------
* Fresh start, both storage nodes at ground
* ----------------------------------------------------------------------------
tran 10p 32n
let vi    = v(vddi)[0]
let vhalf = vi/2
let vtop  = 0.9*vi
let dvq   = v(xdut.q) - v(xdut.qb)
let spread = abs(dvq)/v(vddi)
meas tran t_m2 when v(rst_cell)=$&vtop fall=1
meas tran t_cell when v(rst_cell)=$&vhalf fall=1
meas tran t_rstd when v(rstd)=$&vhalf fall=1
meas tran dv_rstd find dvq when v(rstd)=$&vhalf fall=1
let t_end = t_rstd + 10n
meas tran q_m23 integ i(vicell) from=$&t_m2 to=$&t_end
meas tran t_res when spread=0.9 rise=1 td=$&t_rstd
meas tran v_bl find v(bl) at=31n
meas tran dv_read find dvq at=31n
meas tran v_island find v(vddi) at=31n

let dv_m2_mv   = dv_rstd*1000
let q_cell_fc  = q_m23*1e15
let resolve_ns = (t_res - t_rstd)*1e9
let m2_ns      = (t_rstd - t_cell)*1e9
let bit_q      = dv_read gt 0
let bit_bl     = v_bl gt v_island/2
let read_ok    = bit_q eq bit_bl
print dv_m2_mv q_cell_fc resolve_ns m2_ns read_ok

* ----------------------------------------------------------------------------
* Remanence, old state 0.3 V either way at M2 start
* ----------------------------------------------------------------------------
alterparam vstart_cm = 0.02
alterparam vstart_dv = 0.3
reset
tran 10p 12n
let vhalf = v(vddi)[0]/2
let vtop  = 0.9*v(vddi)[0]
let dvq   = v(xdut.q) - v(xdut.qb)
meas tran dv_pos_start find dvq when v(rst_cell)=$&vtop fall=1
meas tran dv_pos find dvq when v(rstd)=$&vhalf fall=1
let dv_start_pos_mv = dv_pos_start*1000
let dv_rem_pos_mv   = dv_pos*1000
print dv_start_pos_mv dv_rem_pos_mv

alterparam vstart_dv = -0.3
reset
tran 10p 12n
let vhalf = v(vddi)[0]/2
let vtop  = 0.9*v(vddi)[0]
let dvq   = v(xdut.q) - v(xdut.qb)
meas tran dv_neg_start find dvq when v(rst_cell)=$&vtop fall=1
meas tran dv_neg find dvq when v(rstd)=$&vhalf fall=1
let dv_start_neg_mv = dv_neg_start*1000
let dv_rem_neg_mv   = dv_neg*1000
print dv_start_neg_mv dv_rem_neg_mv
.endc

.end
