whole macro held asleep, analog supply current
* ============================================================================
* sleep.sp   Sleep current of the whole macro with the island off
* ============================================================================

.include ../ip/pufrise.spice
.include bias_source.spice
.include host_logic.spice

* solver
* The bench judges a leakage current, so the default reltol serves and halves
* the run time.
.option reltol=1e-3

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The bias branch counts in the sleep current. With the macro asleep its
* PMOS has no load, so ibias rises towards vbias.

vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vbias  vbias  0  {vdd}
vbref  vbref  0  {vdd}
xbias  ibias  vbias  vbref  bias_source

* host with the clock running and wake held low
xhost  vddd  clk  rst_n  wake  key  key_valid  busy  fault  host_logic  t_reset=60n  t_wake=1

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
