array woken twice in one transient, second wake from the residue of the first
* ============================================================================
* remanence.sp   Array residue after an off time, second wake
* ============================================================================

.include ../ip/puf_array.spice
.include bias_source.spice

* Each wake holds the header enable 160 ns before rst is released, as in the
* array bench. DOWN switches the header off and raises rst at t_down, and the
* off time runs from there to the next header enable.
.param t_en    = 20n
.param t_rst   = 180n
.param t_force = 220n
.param t_down  = 260n
.param t_off   = 1
.param t_wake  = {t_down + t_off}
.param t_rel   = {t_wake + 160n}
.param force_q = 0
.param force_b = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vbias  vbias  0  {vdd}
vbref  vbref  0  {vdd}
xbias  ibias  vbias  vbref  bias_source

* ----------------------------------------------------------------------------
* Logic drivers on vddd
* ----------------------------------------------------------------------------

ven    en_n   0  pwl(0 {vddd} {t_en} {vddd} {t_en + 100p} 0 {t_down} 0 {t_down + 100p} {vddd}
+                    {t_wake} {vddd} {t_wake + 100p} 0)
vrst   rst_n  0  pwl(0 0 {t_rst} 0 {t_rst + 100p} {vddd} {t_down} {vddd} {t_down + 100p} 0
+                    {t_rel} 0 {t_rel + 100p} {vddd})
xden   en     en_n   vddd  0  sg13g2_inv_1
xdrst  rst    rst_n  vddd  0  sg13g2_inv_1
xdrow  rowoff vddd   vddd  0  sg13g2_inv_1
xdcol  coloff vddd   vddd  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Header, reset generator, array, column mux as bit-line load
* ----------------------------------------------------------------------------

xhdr   vdda  0  ibias  en  vddi  puf_header
xrg    vddi  0  rst  rst_cell  rstd  puf_rstgen
xarr   vddi  0  rst_cell  rstd
+      rowoff rowoff rowoff rowoff rowoff rowoff rowoff rowoff
+      bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7  puf_array
xmux   vdda  0  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+      coloff coloff coloff coloff coloff coloff coloff coloff  rbl  puf_colmux

* ----------------------------------------------------------------------------
* Forcing switches for the first state
* ----------------------------------------------------------------------------
* One switch on each storage node keeps the loads of q and qb equal. The
* switches draw no mismatch and come after the array, so every cell keeps
* the draw that it has in the array bench. After the first evaluation their
* gates are parked at -0.3 V, so that their leakage takes no part in the
* discharge of the off time.

.param v_park = -0.3
vfq    fqsrc  0  pwl(0 {force_q * vdd} {t_force} {force_q * vdd} {t_force + 100p} {v_park})
rfq    fqsrc  fq  1k
vfb    fbsrc  0  pwl(0 {force_b * vdd} {t_force} {force_b * vdd} {t_force + 100p} {v_park})
rfb    fbsrc  fb  1k

.subckt force_pair q qb fq fb
xmq    q   fq  0  0  sg13_lv_nmos  w=0.15u  l=0.13u  mm_ok=0
xmb    qb  fb  0  0  sg13_lv_nmos  w=0.15u  l=0.13u  mm_ok=0
.ends force_pair

xf0_0  xarr.xc0_0.q  xarr.xc0_0.qb  fq  fb  force_pair
xf0_1  xarr.xc0_1.q  xarr.xc0_1.qb  fq  fb  force_pair
xf0_2  xarr.xc0_2.q  xarr.xc0_2.qb  fq  fb  force_pair
xf0_3  xarr.xc0_3.q  xarr.xc0_3.qb  fq  fb  force_pair
xf0_4  xarr.xc0_4.q  xarr.xc0_4.qb  fq  fb  force_pair
xf0_5  xarr.xc0_5.q  xarr.xc0_5.qb  fq  fb  force_pair
xf0_6  xarr.xc0_6.q  xarr.xc0_6.qb  fq  fb  force_pair
xf0_7  xarr.xc0_7.q  xarr.xc0_7.qb  fq  fb  force_pair
xf1_0  xarr.xc1_0.q  xarr.xc1_0.qb  fq  fb  force_pair
xf1_1  xarr.xc1_1.q  xarr.xc1_1.qb  fq  fb  force_pair
xf1_2  xarr.xc1_2.q  xarr.xc1_2.qb  fq  fb  force_pair
xf1_3  xarr.xc1_3.q  xarr.xc1_3.qb  fq  fb  force_pair
xf1_4  xarr.xc1_4.q  xarr.xc1_4.qb  fq  fb  force_pair
xf1_5  xarr.xc1_5.q  xarr.xc1_5.qb  fq  fb  force_pair
xf1_6  xarr.xc1_6.q  xarr.xc1_6.qb  fq  fb  force_pair
xf1_7  xarr.xc1_7.q  xarr.xc1_7.qb  fq  fb  force_pair
xf2_0  xarr.xc2_0.q  xarr.xc2_0.qb  fq  fb  force_pair
xf2_1  xarr.xc2_1.q  xarr.xc2_1.qb  fq  fb  force_pair
xf2_2  xarr.xc2_2.q  xarr.xc2_2.qb  fq  fb  force_pair
xf2_3  xarr.xc2_3.q  xarr.xc2_3.qb  fq  fb  force_pair
xf2_4  xarr.xc2_4.q  xarr.xc2_4.qb  fq  fb  force_pair
xf2_5  xarr.xc2_5.q  xarr.xc2_5.qb  fq  fb  force_pair
xf2_6  xarr.xc2_6.q  xarr.xc2_6.qb  fq  fb  force_pair
xf2_7  xarr.xc2_7.q  xarr.xc2_7.qb  fq  fb  force_pair
xf3_0  xarr.xc3_0.q  xarr.xc3_0.qb  fq  fb  force_pair
xf3_1  xarr.xc3_1.q  xarr.xc3_1.qb  fq  fb  force_pair
xf3_2  xarr.xc3_2.q  xarr.xc3_2.qb  fq  fb  force_pair
xf3_3  xarr.xc3_3.q  xarr.xc3_3.qb  fq  fb  force_pair
xf3_4  xarr.xc3_4.q  xarr.xc3_4.qb  fq  fb  force_pair
xf3_5  xarr.xc3_5.q  xarr.xc3_5.qb  fq  fb  force_pair
xf3_6  xarr.xc3_6.q  xarr.xc3_6.qb  fq  fb  force_pair
xf3_7  xarr.xc3_7.q  xarr.xc3_7.qb  fq  fb  force_pair
xf4_0  xarr.xc4_0.q  xarr.xc4_0.qb  fq  fb  force_pair
xf4_1  xarr.xc4_1.q  xarr.xc4_1.qb  fq  fb  force_pair
xf4_2  xarr.xc4_2.q  xarr.xc4_2.qb  fq  fb  force_pair
xf4_3  xarr.xc4_3.q  xarr.xc4_3.qb  fq  fb  force_pair
xf4_4  xarr.xc4_4.q  xarr.xc4_4.qb  fq  fb  force_pair
xf4_5  xarr.xc4_5.q  xarr.xc4_5.qb  fq  fb  force_pair
xf4_6  xarr.xc4_6.q  xarr.xc4_6.qb  fq  fb  force_pair
xf4_7  xarr.xc4_7.q  xarr.xc4_7.qb  fq  fb  force_pair
xf5_0  xarr.xc5_0.q  xarr.xc5_0.qb  fq  fb  force_pair
xf5_1  xarr.xc5_1.q  xarr.xc5_1.qb  fq  fb  force_pair
xf5_2  xarr.xc5_2.q  xarr.xc5_2.qb  fq  fb  force_pair
xf5_3  xarr.xc5_3.q  xarr.xc5_3.qb  fq  fb  force_pair
xf5_4  xarr.xc5_4.q  xarr.xc5_4.qb  fq  fb  force_pair
xf5_5  xarr.xc5_5.q  xarr.xc5_5.qb  fq  fb  force_pair
xf5_6  xarr.xc5_6.q  xarr.xc5_6.qb  fq  fb  force_pair
xf5_7  xarr.xc5_7.q  xarr.xc5_7.qb  fq  fb  force_pair
xf6_0  xarr.xc6_0.q  xarr.xc6_0.qb  fq  fb  force_pair
xf6_1  xarr.xc6_1.q  xarr.xc6_1.qb  fq  fb  force_pair
xf6_2  xarr.xc6_2.q  xarr.xc6_2.qb  fq  fb  force_pair
xf6_3  xarr.xc6_3.q  xarr.xc6_3.qb  fq  fb  force_pair
xf6_4  xarr.xc6_4.q  xarr.xc6_4.qb  fq  fb  force_pair
xf6_5  xarr.xc6_5.q  xarr.xc6_5.qb  fq  fb  force_pair
xf6_6  xarr.xc6_6.q  xarr.xc6_6.qb  fq  fb  force_pair
xf6_7  xarr.xc6_7.q  xarr.xc6_7.qb  fq  fb  force_pair
xf7_0  xarr.xc7_0.q  xarr.xc7_0.qb  fq  fb  force_pair
xf7_1  xarr.xc7_1.q  xarr.xc7_1.qb  fq  fb  force_pair
xf7_2  xarr.xc7_2.q  xarr.xc7_2.qb  fq  fb  force_pair
xf7_3  xarr.xc7_3.q  xarr.xc7_3.qb  fq  fb  force_pair
xf7_4  xarr.xc7_4.q  xarr.xc7_4.qb  fq  fb  force_pair
xf7_5  xarr.xc7_5.q  xarr.xc7_5.qb  fq  fb  force_pair
xf7_6  xarr.xc7_6.q  xarr.xc7_6.qb  fq  fb  force_pair
xf7_7  xarr.xc7_7.q  xarr.xc7_7.qb  fq  fb  force_pair

* ----------------------------------------------------------------------------
* Wakes
* ----------------------------------------------------------------------------
* The fresh pass is one power-up from an operating point with the island
* clamped, as the array bench's. Each later pass forces every cell to one
* state in its first wake, so the second wake shows for each cell whose own
* bit is the other one whether the residue or the cell decides.

.control
set offs     = ( 200n 1m 2m 5m 10m 100m )
set sides    = ( q b )
set forced_q = ( 1 0 )
set forced_b = ( 0 1 )

save vddi rstd
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    set node = "xarr.xc{$row}_{$column}"
    save {$node}.q {$node}.qb
  end
end

* fresh power-up
alterparam t_off = 1
reset
tran 20p 260n 0 5n
let supply = @vdda[dc]
let half = supply / 2
meas tran t_rstd when v(rstd) = $&half fall=1
let fall = mean(time lt t_rstd) * length(time)
let last = length(time) - 1
set m2 = "m2"
set final = "final"
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    set node = "xarr.xc{$row}_{$column}"
    let difference = {$node}.q[fall] - {$node}.qb[fall]
    set m2 = "$m2 $&difference"
    let difference = {$node}.q[last] - {$node}.qb[last]
    set final = "$final $&difference"
  end
end
echo "# remanence dump" > remanence.dump
echo "pass fresh" >> remanence.dump
echo "vdd $&supply" >> remanence.dump
echo "$m2" >> remanence.dump
echo "$final" >> remanence.dump
set passes = 1
set step = 0

* two wakes for each off time and forced side
foreach off $offs
  let count = $step + 1
  set step = $&count
  foreach index 1 2
    set side = $sides[$index]
    alterparam t_off = $off
    alterparam force_q = $forced_q[$index]
    alterparam force_b = $forced_b[$index]
    reset

    * step limit and stop time
    * Passed numbers keep only six digits, so the stop has a margin of 1% of
    * the off time. The step limit grows with the off time, and breakpoints
    * are kept 10 ps apart so that the 100 ps edges of the second wake are
    * not merged away.
    let tmax = $off / 500
    if tmax < 5n
      let tmax = 5n
    end
    let stop = 480n + 1.01 * $off
    option minbreak = 10p
    tran 20p $&stop 0 $&tmax

    * first state before DOWN, residue when the second rstd falls, end
    let supply = @vdda[dc]
    let half = supply / 2
    let wake = 260n + $off
    meas tran t_rstd when v(rstd) = $&half fall=1 td=$&wake
    let before = mean(time lt 255n) * length(time)
    let fall = mean(time lt t_rstd) * length(time)
    let last = length(time) - 1
    set first = "first"
    set m2 = "m2"
    set final = "final"
    foreach row 0 1 2 3 4 5 6 7
      foreach column 0 1 2 3 4 5 6 7
        set node = "xarr.xc{$row}_{$column}"
        let difference = {$node}.q[before] - {$node}.qb[before]
        set first = "$first $&difference"
        let difference = {$node}.q[fall] - {$node}.qb[fall]
        set m2 = "$m2 $&difference"
        let difference = {$node}.q[last] - {$node}.qb[last]
        set final = "$final $&difference"
      end
    end
    let seconds = $off
    echo "pass {$side}_$step" >> remanence.dump
    echo "vdd $&supply" >> remanence.dump
    echo "off $&seconds" >> remanence.dump
    echo "$first" >> remanence.dump
    echo "$m2" >> remanence.dump
    echo "$final" >> remanence.dump
    let count = $passes + 1
    set passes = $&count
  end
end
echo "end $passes" >> remanence.dump
.endc
