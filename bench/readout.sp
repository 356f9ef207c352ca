read-out path: column mux and read latch at 50 MHz
* ============================================================================
* readout.sp   Column mux and read latch, two rows of cells
* ============================================================================

.include ../ip/puf_colmux.spice
.include ../ip/puf_latch.spice

* ----------------------------------------------------------------------------
* Cell read path
* ----------------------------------------------------------------------------
* Read buffer and word-line pass gate of puf_cell, with its sizes
.subckt cell_read vddi vss qb wl wlb bl
xmp   out  qb   vddi  vddi  sg13_lv_pmos  w=0.15u  l=0.13u
xmn   out  qb   vss   vss   sg13_lv_nmos  w=0.15u  l=0.40u
xmnt  out  wl   bl    vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmpt  out  wlb  bl    vddi  sg13_lv_pmos  w=0.15u  l=0.13u
.ends cell_read

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdda  vdda  0  {vdd}
vvddi  vddi  0  {vdd}
vvddd  vddd  0  {vddd}

* ----------------------------------------------------------------------------
* Bench logic on vddd
* ----------------------------------------------------------------------------
* Bit k is read in the slot starting at 40 ns + 20 ns * k, as row k/8 and
* column k mod 8. le is the high phase of clk in every slot.
vclk   clk_s   0  pulse(0 {vddd} 0    80p 80p 9.92n  20n)
vle    le_s    0  pulse(0 {vddd} 40n  80p 80p 9.92n  20n)
vrow0  row0_s  0  pwl(0 0 40n  0 40.08n  {vddd} 200n {vddd} 200.08n 0)
vrow1  row1_s  0  pwl(0 0 200n 0 200.08n {vddd} 360n {vddd} 360.08n 0)
vcol0  col0_s  0  pulse(0 {vddd} 40n  80p 80p 19.92n 160n)
vcol1  col1_s  0  pulse(0 {vddd} 60n  80p 80p 19.92n 160n)
vcol2  col2_s  0  pulse(0 {vddd} 80n  80p 80p 19.92n 160n)
vcol3  col3_s  0  pulse(0 {vddd} 100n 80p 80p 19.92n 160n)
vcol4  col4_s  0  pulse(0 {vddd} 120n 80p 80p 19.92n 160n)
vcol5  col5_s  0  pulse(0 {vddd} 140n 80p 80p 19.92n 160n)
vcol6  col6_s  0  pulse(0 {vddd} 160n 80p 80p 19.92n 160n)
vcol7  col7_s  0  pulse(0 {vddd} 180n 80p 80p 19.92n 160n)

* drivers, kit cells on vddd
xdclk   clk   clk_s   vddd  0  sg13g2_buf_2
xdle    le    le_s    vddd  0  sg13g2_buf_2
xdrow0  row0  row0_s  vddd  0  sg13g2_buf_2
xdrow1  row1  row1_s  vddd  0  sg13g2_buf_2
xdcol0  col0  col0_s  vddd  0  sg13g2_buf_2
xdcol1  col1  col1_s  vddd  0  sg13g2_buf_2
xdcol2  col2  col2_s  vddd  0  sg13g2_buf_2
xdcol3  col3  col3_s  vddd  0  sg13g2_buf_2
xdcol4  col4  col4_s  vddd  0  sg13g2_buf_2
xdcol5  col5  col5_s  vddd  0  sg13g2_buf_2
xdcol6  col6  col6_s  vddd  0  sg13g2_buf_2
xdcol7  col7  col7_s  vddd  0  sg13g2_buf_2

* select and le wires from the sequencer, about 100 um each
xcwle   le    0  cparasitic  c=15f
xcwc0   col0  0  cparasitic  c=15f
xcwc1   col1  0  cparasitic  c=15f
xcwc2   col2  0  cparasitic  c=15f
xcwc3   col3  0  cparasitic  c=15f
xcwc4   col4  0  cparasitic  c=15f
xcwc5   col5  0  cparasitic  c=15f
xcwc6   col6  0  cparasitic  c=15f
xcwc7   col7  0  cparasitic  c=15f

* ----------------------------------------------------------------------------
* Word lines and cells on the island supply
* ----------------------------------------------------------------------------
xwb0  wlb0  row0  vddi  0  sg13g2_inv_1
xwl0  wl0   wlb0  vddi  0  sg13g2_inv_1
xwb1  wlb1  row1  vddi  0  sg13g2_inv_1
xwl1  wl1   wlb1  vddi  0  sg13g2_inv_1

* The buffer input is qb, so each cell reads the inverse of its tied rail.
* Row 0 holds 10110010 and row 1 holds 01101001 (column 0 first), so five
* bit lines swap at the row change.
xc0_0  vddi  0  0     wl0  wlb0  bl0  cell_read
xc0_1  vddi  0  vddi  wl0  wlb0  bl1  cell_read
xc0_2  vddi  0  0     wl0  wlb0  bl2  cell_read
xc0_3  vddi  0  0     wl0  wlb0  bl3  cell_read
xc0_4  vddi  0  vddi  wl0  wlb0  bl4  cell_read
xc0_5  vddi  0  vddi  wl0  wlb0  bl5  cell_read
xc0_6  vddi  0  0     wl0  wlb0  bl6  cell_read
xc0_7  vddi  0  vddi  wl0  wlb0  bl7  cell_read
xc1_0  vddi  0  vddi  wl1  wlb1  bl0  cell_read
xc1_1  vddi  0  0     wl1  wlb1  bl1  cell_read
xc1_2  vddi  0  0     wl1  wlb1  bl2  cell_read
xc1_3  vddi  0  vddi  wl1  wlb1  bl3  cell_read
xc1_4  vddi  0  0     wl1  wlb1  bl4  cell_read
xc1_5  vddi  0  vddi  wl1  wlb1  bl5  cell_read
xc1_6  vddi  0  vddi  wl1  wlb1  bl6  cell_read
xc1_7  vddi  0  0     wl1  wlb1  bl7  cell_read

* Eight further cells and about 50 um of wire on each bit line. 20 fF is
* the high end of the estimate, kept until the array is drawn.
xcwbl0  bl0  0  cparasitic  c=20f
xcwbl1  bl1  0  cparasitic  c=20f
xcwbl2  bl2  0  cparasitic  c=20f
xcwbl3  bl3  0  cparasitic  c=20f
xcwbl4  bl4  0  cparasitic  c=20f
xcwbl5  bl5  0  cparasitic  c=20f
xcwbl6  bl6  0  cparasitic  c=20f
xcwbl7  bl7  0  cparasitic  c=20f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xmux    vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 col0 col1 col2 col3 col4 col5 col6 col7 rbl  puf_colmux
xlatch  vdda 0 rbl le dout  puf_latch

* dout wire to the sequencer (about 60 um) and its sampling flop
xcwdout  dout  0  cparasitic  c=10f
xsample  q  clk  dout  vddd  vddd  0  sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.control
save v(dout) v(q) v(vdda) v(vddd) v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) i(vvdda) i(vvddi)
tran 10p 362n 0 20p

* expected bits, slot order
compose pattern values 1 0 1 1 0 0 1 0 0 1 1 0 1 0 0 1
meas tran supply avg v(vdda) from=1n to=40n
meas tran logic  avg v(vddd) from=1n to=40n
let dout_half = 0.5 * supply
let dout_band = 0.1 * supply
let select_half = 0.5 * logic

* bits sampled by the flop, and the settling time of dout
let errors = 0
let t_read = 0
let previous = -1
let k = 0
while k < 16
  let column = k % 8
  let slot = 40n + 20n * k
  let slot_end = slot + 20n
  let sample_time = slot_end + 1.5n
  let bit = pattern[k]

  let q_k = -10
  meas tran q_k find v(q) at=$&sample_time
  if q_k lt -1
    let errors = errors + 1
  else
    let read = q_k gt select_half
    if read ne bit
      let errors = errors + 1
    end
  end

  if bit ne previous
    set node = "col$&column"
    let select_time = -10
    let start = slot - 1n
    meas tran select_time when v($node)=$&select_half rise=1 td=$&start
    let unsettled = (time ge select_time) * (time lt slot_end) * (abs(v(dout) - bit * supply) gt dout_band)
    let last = vecmax(unsettled * time)
    if select_time lt -1
      let t_read = 1
    else
      if last - select_time gt t_read
        let t_read = last - select_time
      end
    end
  end
  let previous = bit
  let k = k + 1
end

* energy from vdda and the island over the 16 slots
meas tran charge_a integ i(vvdda) from=40n to=360n
meas tran charge_i integ i(vvddi) from=40n to=360n
let energy = -supply * (charge_a + charge_i) / 16

let t_read_ns = t_read * 1e9
let energy_fj = energy * 1e15
echo "bits_read = 16"
echo "read_errors = $&errors"
echo "t_read_ns = $&t_read_ns"
echo "energy_fj_per_bit = $&energy_fj"
.endc

.end
