tile power-up: header switch, reset generator and puf_tile
* ============================================================================
* powerup.sp   One island power-up of puf_tile from a kit header switch
* ============================================================================

.include ../ip/puf_rstgen.spice

.param t_on  = 5n
.param t_rst = 65n
.param t_end = 105n

* ----------------------------------------------------------------------------
* Island
* ----------------------------------------------------------------------------
* The switch and decoupling are the array's scaled to 36 of its 100 cells.
* The gate ramps down over 20 ns as the header's soft start does, and the
* clamp holds the island at ground until then. The gate carries the header's
* wire load and is driven through 10 kohm, nearer the starved driver of the
* header than 1 kohm. With 1 kohm the schematic tile stopped with 'timestep
* too small' on hgate at tt (seed 5), and without the wire load at ss_cold.

vdda   vdda   0      {vdd}
vhg    hgsrc  0      pwl(0 {vdd} {t_on} {vdd} {t_on + 20n} 0)
rhg    hgsrc  hgate  10k
xcwhg  hgate  0      cparasitic  c=10f
vcg    cgsrc  0      pwl(0 {vdd} {t_on - 1n} {vdd} {t_on - 0.9n} 0)
rcg    cgsrc  cgate  1k
xmhdr  vddi   hgate  vdda   vdda  sg13_lv_pmos  w=15u  l=0.3u  ng=3
xmclp  vddi   cgate  0      0     sg13_lv_nmos  w=1u   l=0.13u
xcdec  vddi   0      cap_cmim  w=36u  l=36u

* ----------------------------------------------------------------------------
* Reset and word lines
* ----------------------------------------------------------------------------
* rst comes from the logic rail through a source resistance. Word lines are
* held off and the bit lines carry the column mux junctions and wire.

vrst   rsrc   0      pwl(0 {vdd} {t_rst} {vdd} {t_rst + 0.1n} 0)
rrst   rsrc   rst    1k
xrg    vddi   0      rst  rst_cell  rstd  puf_rstgen

xtile  vddi  0  rst_cell  rstd  0 0 0 0  vddi vddi vddi vddi  bl0 bl1 bl2 bl3  puf_tile
xcbl0  bl0   0  cparasitic  c=15f
xcbl1  bl1   0  cparasitic  c=15f
xcbl2  bl2   0  cparasitic  c=15f
xcbl3  bl3   0  cparasitic  c=15f

* ----------------------------------------------------------------------------
* Power-up
* ----------------------------------------------------------------------------
* The storage nodes are named one by one, so that they can be found in the
* extracted tile.

.control
save vdda vddi rstd
save xtile.xc0_0.q xtile.xc0_0.qb xtile.xc0_1.q xtile.xc0_1.qb xtile.xc0_2.q xtile.xc0_2.qb xtile.xc0_3.q xtile.xc0_3.qb
save xtile.xc1_0.q xtile.xc1_0.qb xtile.xc1_1.q xtile.xc1_1.qb xtile.xc1_2.q xtile.xc1_2.qb xtile.xc1_3.q xtile.xc1_3.qb
save xtile.xc2_0.q xtile.xc2_0.qb xtile.xc2_1.q xtile.xc2_1.qb xtile.xc2_2.q xtile.xc2_2.qb xtile.xc2_3.q xtile.xc2_3.qb
save xtile.xc3_0.q xtile.xc3_0.qb xtile.xc3_1.q xtile.xc3_1.qb xtile.xc3_2.q xtile.xc3_2.qb xtile.xc3_3.q xtile.xc3_3.qb
tran 20p 105n 0 2n

let half = vdda[0] / 2
meas tran t_rstd when v(rstd) = $&half fall=1
let fall = mean(time lt t_rstd) * length(time)
let last = length(time) - 1
set m2 = "m2"
let difference = xtile.xc0_0.q[fall] - xtile.xc0_0.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc0_1.q[fall] - xtile.xc0_1.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc0_2.q[fall] - xtile.xc0_2.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc0_3.q[fall] - xtile.xc0_3.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc1_0.q[fall] - xtile.xc1_0.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc1_1.q[fall] - xtile.xc1_1.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc1_2.q[fall] - xtile.xc1_2.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc1_3.q[fall] - xtile.xc1_3.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc2_0.q[fall] - xtile.xc2_0.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc2_1.q[fall] - xtile.xc2_1.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc2_2.q[fall] - xtile.xc2_2.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc2_3.q[fall] - xtile.xc2_3.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc3_0.q[fall] - xtile.xc3_0.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc3_1.q[fall] - xtile.xc3_1.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc3_2.q[fall] - xtile.xc3_2.qb[fall]
set m2 = "$m2 $&difference"
let difference = xtile.xc3_3.q[fall] - xtile.xc3_3.qb[fall]
set m2 = "$m2 $&difference"
set final = "final"
let difference = xtile.xc0_0.q[last] - xtile.xc0_0.qb[last]
set final = "$final $&difference"
let difference = xtile.xc0_1.q[last] - xtile.xc0_1.qb[last]
set final = "$final $&difference"
let difference = xtile.xc0_2.q[last] - xtile.xc0_2.qb[last]
set final = "$final $&difference"
let difference = xtile.xc0_3.q[last] - xtile.xc0_3.qb[last]
set final = "$final $&difference"
let difference = xtile.xc1_0.q[last] - xtile.xc1_0.qb[last]
set final = "$final $&difference"
let difference = xtile.xc1_1.q[last] - xtile.xc1_1.qb[last]
set final = "$final $&difference"
let difference = xtile.xc1_2.q[last] - xtile.xc1_2.qb[last]
set final = "$final $&difference"
let difference = xtile.xc1_3.q[last] - xtile.xc1_3.qb[last]
set final = "$final $&difference"
let difference = xtile.xc2_0.q[last] - xtile.xc2_0.qb[last]
set final = "$final $&difference"
let difference = xtile.xc2_1.q[last] - xtile.xc2_1.qb[last]
set final = "$final $&difference"
let difference = xtile.xc2_2.q[last] - xtile.xc2_2.qb[last]
set final = "$final $&difference"
let difference = xtile.xc2_3.q[last] - xtile.xc2_3.qb[last]
set final = "$final $&difference"
let difference = xtile.xc3_0.q[last] - xtile.xc3_0.qb[last]
set final = "$final $&difference"
let difference = xtile.xc3_1.q[last] - xtile.xc3_1.qb[last]
set final = "$final $&difference"
let difference = xtile.xc3_2.q[last] - xtile.xc3_2.qb[last]
set final = "$final $&difference"
let difference = xtile.xc3_3.q[last] - xtile.xc3_3.qb[last]
set final = "$final $&difference"
let supply = vdda[0]
echo "# powerup dump" > powerup.dump
echo "pass powerup" >> powerup.dump
echo "vdd $&supply" >> powerup.dump
echo "$m2" >> powerup.dump
echo "$final" >> powerup.dump
echo "end 1" >> powerup.dump
.endc
