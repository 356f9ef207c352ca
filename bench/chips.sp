eight chips powered up once for uniqueness and weight
* ============================================================================
* chips.sp   Eight copies of header, reset generator and array
* ============================================================================
* Each copy draws its own mismatch, since ngspice draws in netlist order, so
* the copies are eight chips of one sample.

.include ../ip/puf_array.spice
.include bias_source.spice

* rst is released 160 ns after the header enable, as the sequencer releases
* it once pg is synchronised and four SETTLE clocks have passed. The header
* is fully on within 50 ns of its enable at every corner.
.param t_en    = 20n
.param t_rst   = 180n

* ----------------------------------------------------------------------------
* Supplies and shared logic drivers
* ----------------------------------------------------------------------------

vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vbias  vbias  0  {vdd}
vbref  vbref  0  {vdd}
ven    en_n   0  pulse({vddd} 0 {t_en} 100p 100p 1 2)
vrst   rst_n  0  pulse(0 {vddd} {t_rst} 100p 100p 1 2)
xden   en     en_n   vddd  0  sg13g2_inv_2
xdrst  rst    rst_n  vddd  0  sg13g2_inv_2
xdrow  rowoff vddd   vddd  0  sg13g2_inv_1
xdcol  coloff vddd   vddd  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Chip template
* ----------------------------------------------------------------------------

.subckt puf_chip vdda vbias vbref en rst rowoff coloff
xbias  ibias  vbias  vbref  bias_source
xhdr   vdda  0  ibias  en  vddi  puf_header
xrg    vddi  0  rst  rst_cell  rstd  puf_rstgen
xarr   vddi  0  rst_cell  rstd
+      rowoff rowoff rowoff rowoff rowoff rowoff rowoff rowoff
+      bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7  puf_array
xmux   vdda  0  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+      coloff coloff coloff coloff coloff coloff coloff coloff  rbl  puf_colmux
.ends puf_chip

xchip0  vdda vbias vbref en rst rowoff coloff  puf_chip
xchip1  vdda vbias vbref en rst rowoff coloff  puf_chip
xchip2  vdda vbias vbref en rst rowoff coloff  puf_chip
xchip3  vdda vbias vbref en rst rowoff coloff  puf_chip
xchip4  vdda vbias vbref en rst rowoff coloff  puf_chip
xchip5  vdda vbias vbref en rst rowoff coloff  puf_chip
xchip6  vdda vbias vbref en rst rowoff coloff  puf_chip
xchip7  vdda vbias vbref en rst rowoff coloff  puf_chip

* ----------------------------------------------------------------------------
* One power-up
* ----------------------------------------------------------------------------

.control
foreach chip 0 1 2 3 4 5 6 7
  save xchip{$chip}.vddi xchip{$chip}.rstd
  foreach row 0 1 2 3 4 5 6 7
    foreach column 0 1 2 3 4 5 6 7
      set node = "xchip{$chip}.xarr.xc{$row}_{$column}"
      save {$node}.q {$node}.qb
    end
  end
end

* trtol 20 as in the array bench, with the same bits and M2 differences
* within 5 mV of trtol 7 (tt, seed 1)
option trtol = 20
tran 20p 240n 0 2n

let last = length(time) - 1
echo "# chips dump" > chips.dump
foreach chip 0 1 2 3 4 5 6 7
  set island = "xchip{$chip}.vddi"
  set delayed = "xchip{$chip}.rstd"
  let supply = {$island}[last]
  let half = supply / 2
  meas tran t_rstd when v($delayed) = $&half fall=1
  meas tran vmin min v($island) from=180n to=240n
  let fall = mean(time lt t_rstd) * length(time)
  set m2 = "m2"
  set final = "final"
  foreach row 0 1 2 3 4 5 6 7
    foreach column 0 1 2 3 4 5 6 7
      set node = "xchip{$chip}.xarr.xc{$row}_{$column}"
      let difference = {$node}.q[fall] - {$node}.qb[fall]
      set m2 = "$m2 $&difference"
      let difference = {$node}.q[last] - {$node}.qb[last]
      set final = "$final $&difference"
    end
  end
  echo "pass chip$chip" >> chips.dump
  echo "vdd $&supply" >> chips.dump
  echo "vmin $&vmin" >> chips.dump
  echo "$m2" >> chips.dump
  echo "$final" >> chips.dump
end
echo "end 8" >> chips.dump
.endc
