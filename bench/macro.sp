whole macro, one wake, evaluate, read-out and power-down cycle
* ============================================================================
* macro.sp   Whole pufrise macro on transistors, one full cycle
* ============================================================================

.include ../ip/pufrise.spice

.param ibias_a = 1u
.param t_clk   = 20n
.param t_reset = 30n
.param t_wake  = 250n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The bias is a kit PMOS mirror on its own supply, equal to vdda, and counts
* in the energy. Its reference is a bench source, outside the macro.

vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vbias  vbias  0  {vdd}
vbref  vbref  0  {vdd}
iref   bref   0  {ibias_a}
xmbr   bref   bref  vbref  vbref  sg13_lv_pmos  w=2u  l=2u
xmbo   ibias  bref  vbias  vbias  sg13_lv_pmos  w=2u  l=2u

* ----------------------------------------------------------------------------
* Host logic on vddd
* ----------------------------------------------------------------------------
* Bench edges pass through kit cells, which set the source impedance.

vclk   clk_n    0  pulse({vddd} 0 {t_clk/2} 100p 100p {t_clk/2 - 100p} {t_clk})
vrst   rst_src  0  pulse(0 {vddd} {t_reset} 100p 100p 1 2)
vwake  wake_n   0  pulse({vddd} 0 {t_wake} 100p 100p 100n 4u)
xdclk  clk      clk_n    vddd  0  sg13g2_inv_4
xdrst1 rst_b    rst_src  vddd  0  sg13g2_inv_1
xdrst2 rst_n    rst_b    vddd  0  sg13g2_inv_1
xdwake wake     wake_n   vddd  0  sg13g2_inv_1

* outputs loaded by host inputs
xlkey  key_l    key        vddd  0  sg13g2_inv_1
xlval  valid_l  key_valid  vddd  0  sg13g2_inv_1
xlbusy busy_l   busy       vddd  0  sg13g2_inv_1
xlflt  fault_l  fault      vddd  0  sg13g2_inv_1

xdut   vdda  vddd  0  ibias  clk  rst_n  wake  key  key_valid  busy  fault  pufrise

* ----------------------------------------------------------------------------
* Run and dump
* ----------------------------------------------------------------------------

.control
save vdda vddd key key_valid wake busy fault vdda#branch vbias#branch
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    set node = "xdut.xana.xarr.xc{$row}_{$column}"
    save {$node}.q {$node}.qb
  end
end

tran 50p 2.1u 0 1n

let supply = v(vdda)[0]
let logic = v(vddd)[0]
let half = logic / 2
meas tran t_wake_in when v(wake) = $&half rise=1
meas tran t_valid when v(key_valid) = $&half rise=1
meas tran t_idle when v(busy) = $&half fall=2
meas tran q_vdda integ vdda#branch from=$&t_wake_in to=$&t_idle
meas tran q_bias integ vbias#branch from=$&t_wake_in to=$&t_idle

* key bits mid-way through each key_valid clock, cells when the first is out
let at_valid = mean(time lt t_valid) * length(time)
set key = "key"
set valid = "valid"
set final = "final"
let bit = 0
while bit < 64
  let sample = t_valid + (bit + 0.5) * 20n
  let place = mean(time lt sample) * length(time)
  let level = v(key)[place]
  set key = "$key $&level"
  let level = v(key_valid)[place]
  set valid = "$valid $&level"
  let bit = bit + 1
end
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    set node = "xdut.xana.xarr.xc{$row}_{$column}"
    let difference = {$node}.q[at_valid] - {$node}.qb[at_valid]
    set final = "$final $&difference"
  end
end

let first_ns = (t_valid - t_wake_in) * 1e9
let energy_pj = -(q_vdda + q_bias) * supply * 1e12
echo "# macro dump" > macro.dump
echo "pass macro" >> macro.dump
echo "vdd $&supply" >> macro.dump
echo "vddd $&logic" >> macro.dump
echo "first_ns $&first_ns" >> macro.dump
echo "$key" >> macro.dump
echo "$valid" >> macro.dump
echo "$final" >> macro.dump
echo "end 1" >> macro.dump
echo "energy_pj = $&energy_pj"
.endc
