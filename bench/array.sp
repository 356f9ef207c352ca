array power-ups against enrollment at the supply and temperature extremes
* ============================================================================
* array.sp   Header, reset generator and array over supply and temperature
* ============================================================================

.include ../ip/puf_array.spice
.include bias_source.spice

.param vsup    = 1.2
* rst is released 160 ns after the header enable, as the sequencer releases
* it once pg is synchronised and four SETTLE clocks have passed. The header
* is fully on within 50 ns of its enable at every corner.
.param t_en    = 20n
.param t_rst   = 180n
.param t_end   = 240n
.csparam t_en  = {t_en}
.csparam t_rst = {t_rst}
* grid = 1 adds the mid points of supply and temperature to the four extremes
.param grid    = 0
.csparam full_grid = {grid}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdda   vdda   0  {vsup}
vddd   vddd   0  {vsup}
vbias  vbias  0  {vsup}
vbref  vbref  0  {vsup}
xbias  ibias  vbias  vbref  bias_source

* ----------------------------------------------------------------------------
* Logic drivers on vddd
* ----------------------------------------------------------------------------

ven    en_n   0  pulse({vsup} 0 {t_en} 100p 100p 1 2)
vrst   rst_n  0  pulse(0 {vsup} {t_rst} 100p 100p 1 2)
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
* Power-ups
* ----------------------------------------------------------------------------
* Each pass is a new transient from a fresh operating point with the island
* clamped, so no pass inherits the storage nodes of the one before.
* The supplies are altered in place, because alterparam and reset parse the
* kit's models again for every pass. trtol 20 takes a quarter fewer steps, with
* the same bits and M2 differences within 4 mV of trtol 7 (tt, seed 1).

.control
set labels   = ( enroll cold_low cold_high hot_low hot_high )
set supplies = ( 1.2 1.08 1.32 1.08 1.32 )
set temps    = ( 27 -40 -40 125 125 )
if full_grid > 0
  set labels   = ( $labels cold_mid hot_mid room_low room_high )
  set supplies = ( $supplies 1.2 1.2 1.08 1.32 )
  set temps    = ( $temps -40 125 27 27 )
end

save vddi rstd
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    set node = "xarr.xc{$row}_{$column}"
    save {$node}.q {$node}.qb
  end
end

echo "# array dump" > array.dump
let index = 1
option trtol = 20
foreach label $labels
  set supply = $supplies[$&index]
  set celsius = $temps[$&index]
  alter vdda dc = $supply
  alter vddd dc = $supply
  alter vbias dc = $supply
  alter vbref dc = $supply
  alter @ven[pulse] = [ $supply 0 $&t_en 100p 100p 1 2 ]
  alter @vrst[pulse] = [ 0 $supply $&t_rst 100p 100p 1 2 ]
  option temp = $celsius
  tran 20p 240n 0 5n

  * storage nodes when delayed-reset falls and at the end
  let half = $supply / 2
  meas tran t_rstd when v(rstd) = $&half fall=1
  meas tran vmin min v(vddi) from=180n to=240n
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
  echo "pass $label" >> array.dump
  echo "vdd $supply" >> array.dump
  echo "temp $celsius" >> array.dump
  echo "vmin $&vmin" >> array.dump
  echo "$m2" >> array.dump
  echo "$final" >> array.dump
  let index = index + 1
end
let count = index - 1
echo "end $&count" >> array.dump
.endc
