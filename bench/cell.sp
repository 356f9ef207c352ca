puf_cell testbench: one cell with its reset generator, evaluation, read and remanence
* ============================================================================
* cell.sp   One puf_cell driven by puf_rstgen on a switched island
* ============================================================================

.include ../ip/puf_cell.spice
.include ../ip/puf_rstgen.spice

* Read, power-down timing and forced first state, set per run below. The
* default places the power-down past the end of the fresh run.
.param t_down  = 1
.param t_wake  = {t_down + 160n}
.param t_rel   = {t_wake + 100n}
.param t_read  = 25n
.param force_q = 0
.param force_b = 0

* ----------------------------------------------------------------------------
* Island feed
* ----------------------------------------------------------------------------
* 0.5 pF stands in for this cell's share of the island decoupling and the
* rest of the array, so the feed does not set the M2 level.
* The clamp is the header's clamp scaled to this island, so the island
* discharges with the header clamp's time constant (8 pF on 1u/0.13u).
vsup   vfeed  0      {vdd}
rfeed  vfeed  vhdr   100
xmhdr  vddi   hgate  vhdr   vhdr  sg13_lv_pmos  w=4u    l=0.13u
xmclp  vddi   cgate  0      0     sg13_lv_nmos  w=0.15u l=0.3u
xcdec  vddi   0      cap_cmim  w=18u  l=18u

* header gate ramps down over 20 ns at wake, as the header's soft start
vhg    hgsrc  0      pwl(0 0 {t_down} 0 {t_down + 0.08n} {vdd} {t_wake} {vdd} {t_wake + 20n} 0)
rhg    hgsrc  hgate  1k
vcg    cgsrc  0      pwl(0 0 {t_down + 1.5n} 0 {t_down + 1.58n} {vdd} {t_wake} {vdd} {t_wake + 0.08n} 0)
rcg    cgsrc  cgate  1k

* cell supply taken through an ammeter for the charge figure
vicell vddi   vddc   0

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* rst comes from the logic rail and stays high through power-down.
vrst   rsrc   0      pwl(0 {vdd} 0.5n {vdd} 0.58n 0 {t_down} 0 {t_down + 0.08n} {vdd} {t_rel} {vdd} {t_rel + 0.08n} 0)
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
* The word line is off again from the power-down on, as in DOWN.
vwl    wsrc   0      pwl(0 0 {t_read} 0 {t_read + 0.08n} {vdd} {t_down} {vdd} {t_down + 0.08n} 0)
rwl    wsrc   wl     1k
vwlb   wbsrc  0      pwl(0 {vdd} {t_read} {vdd} {t_read + 0.08n} 0 {t_down} 0 {t_down + 0.08n} {vdd})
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

* bit line left low by the column's previous read, the slow case for a 1
.ic v(bl)=0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vddc   0      rst_cell  rstd  wl  wlb  bl  puf_cell

* forcing switches for the first state of the remanence runs
* One pair on both storage nodes keeps their loads equal. Only the first
* evaluation is forced, and both switches are off from 15 ns on.
vfq    fqsrc  0      pwl(0 {force_q * vdd} 15n {force_q * vdd} 15.08n 0)
rfq    fqsrc  fq     1k
vfb    fbsrc  0      pwl(0 {force_b * vdd} 15n {force_b * vdd} 15.08n 0)
rfb    fbsrc  fb     1k
xmfq   xdut.q   fq   0  0  sg13_lv_nmos  w=0.15u  l=0.13u
xmfb   xdut.qb  fb   0  0  sg13_lv_nmos  w=0.15u  l=0.13u

.control
save v(vddi) v(rst_cell) v(rstd) v(xdut.q) v(xdut.qb) v(bl) i(vicell)

* ----------------------------------------------------------------------------
* Fresh power-up, both storage nodes at ground
* ----------------------------------------------------------------------------
* The charge is taken from the rst edge, before rst_cell moves, until the
* storage nodes are 2 ns past 90% of the island apart. Later current is
* leakage of the latched cell.
tran 10p 32n
let vi     = v(vddi)[0]
let vhalf  = vi/2
let dvq    = v(xdut.q) - v(xdut.qb)
let spread = abs(dvq)/v(vddi)
meas tran t_cell when v(rst_cell)=$&vhalf fall=1
meas tran t_rstd when v(rstd)=$&vhalf fall=1
meas tran dv_rstd find dvq when v(rstd)=$&vhalf fall=1
meas tran t_res when spread=0.9 rise=1 td=$&t_rstd
let t_latched = t_res + 2n
meas tran q_eval integ i(vicell) from=0.5n to=$&t_latched
meas tran v_bl find v(bl) at=31n
meas tran dv_read find dvq at=31n
meas tran v_island find v(vddi) at=31n

let dv_m2_mv   = dv_rstd*1000
let q_cell_fc  = q_eval*1e15
let resolve_ns = (t_res - t_rstd)*1e9
let m2_ns      = (t_rstd - t_cell)*1e9
let bit_q      = dv_read gt 0
let bit_bl     = v_bl gt v_island/2
let fresh_read = bit_q eq bit_bl
set fresh_read = $&fresh_read
print dv_m2_mv q_cell_fc resolve_ns m2_ns

* ----------------------------------------------------------------------------
* Remanence, two power-ups in one transient
* ----------------------------------------------------------------------------
* The first evaluation is forced and read, the island is clamped for the
* 160 ns of DOWN with rst high, and the cell wakes at once. M1 of the second
* power-up lasts 100 ns from the header turning on, the shortest wake of the
* sequencer. The residue is taken at the second rst_cell fall.
alterparam t_read  = 12n
alterparam t_down  = 20n
alterparam force_q = 0
alterparam force_b = 1
reset
tran 10p 300n
let vi    = v(vddi)[0]
let vhalf = vi/2
let dvq   = v(xdut.q) - v(xdut.qb)
meas tran first_pos find dvq at=19n
meas tran bl_pos find v(bl) at=19n
meas tran t_bl when v(bl)=$&vhalf rise=1 td=12n
meas tran start_pos find dvq when v(rst_cell)=$&vhalf fall=1 td=200n
meas tran second_pos find dvq when v(rstd)=$&vhalf fall=1 td=200n
let read_ns    = (t_bl - 12n)*1e9
let read_pos   = (first_pos gt 0.9*vi) and (bl_pos gt 0.9*vi)
set read_ns    = $&read_ns
set read_pos   = $&read_pos
set start_pos  = $&start_pos
set second_pos = $&second_pos

alterparam force_q = 1
alterparam force_b = 0
reset
tran 10p 300n
let vi    = v(vddi)[0]
let vhalf = vi/2
let dvq   = v(xdut.q) - v(xdut.qb)
meas tran first_neg find dvq at=19n
meas tran bl_neg find v(bl) at=19n
meas tran start_neg find dvq when v(rst_cell)=$&vhalf fall=1 td=200n
meas tran second_neg find dvq when v(rstd)=$&vhalf fall=1 td=200n

let read_ok      = $fresh_read and $read_pos and (first_neg lt -0.9*vi) and (bl_neg lt 0.1*vi)
let read_ns      = $read_ns
let rem_start_mv = ($start_pos - start_neg)*500
let rem_pos_mv   = $second_pos*1000
let rem_neg_mv   = second_neg*1000
let rem_mv       = abs($second_pos - second_neg)*500
print read_ok read_ns rem_start_mv rem_pos_mv rem_neg_mv rem_mv
.endc

.end
