whole macro held asleep, analog supply current
* ============================================================================
* sleep.sp   Sleep current of the whole macro with the island off
* ============================================================================

.include ../ip/pufrise.spice

* solver
* The bench judges a leakage current, so the default reltol serves and halves
* the run time.
.option reltol=1e-3

.param ibias_a = 1u
.param t_clk   = 20n
.param t_reset = 60n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The bias branch counts in the sleep current. With the macro asleep its
* PMOS has no load, so ibias rises towards vbias.

vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vbias  vbias  0  {vdd}
vbref  vbref  0  {vdd}
iref   bref   0  {ibias_a}
xmbr   bref   bref  vbref  vbref  sg13_lv_pmos  w=2u  l=2u
xmbo   ibias  bref  vbias  vbias  sg13_lv_pmos  w=2u  l=2u

* ----------------------------------------------------------------------------
* Host logic on vddd, clock running, no wake
* ----------------------------------------------------------------------------

vclk   clk_n    0  pulse({vddd} 0 {t_clk/2} 100p 100p {t_clk/2 - 100p} {t_clk})
vrst   rst_src  0  pulse(0 {vddd} {t_reset} 100p 100p 1 2)
xdclk  clk      clk_n    vddd  0  sg13g2_inv_4
xdrst1 rst_b    rst_src  vddd  0  sg13g2_inv_1
xdrst2 rst_n    rst_b    vddd  0  sg13g2_inv_1
xtie   wake     vddd  0  sg13g2_tielo

xlkey  key_l    key        vddd  0  sg13g2_inv_1
xlval  valid_l  key_valid  vddd  0  sg13g2_inv_1
xlbusy busy_l   busy       vddd  0  sg13g2_inv_1
xlflt  fault_l  fault      vddd  0  sg13g2_inv_1

xdut   vdda  vddd  0  ibias  clk  rst_n  wake  key  key_valid  busy  fault  pufrise

* ----------------------------------------------------------------------------
* Settle, then average over whole clock periods
* ----------------------------------------------------------------------------

.tran 50p 1u 0 2n
.save vdda#branch vbias#branch ibias vdda busy xdut.xana.vddi
.meas tran i_vdda     avg i(vdda)  from=600n to=1u
.meas tran i_bias     avg i(vbias) from=600n to=1u
.meas tran idd_na     param='-(i_vdda + i_bias) * 1e9'
.meas tran ibias_rise max par('v(ibias) - v(vdda)') from=600n to=1u
.meas tran ibias_rise_mv param='ibias_rise * 1000'
.meas tran vddi_sleep_mv max v(xdut.xana.vddi) from=600n to=1u
