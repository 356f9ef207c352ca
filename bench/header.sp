island header and power-good through one wake cycle
* ============================================================================
* header.sp   Island header and power-good through one wake cycle
* ============================================================================

.include ../ip/puf_header.spice
.include ../ip/puf_pgood.spice
.include bias_source.spice

.param t_on    = 200n
.param t_eval  = 650n
.param t_off   = 1800n
.param t_end   = 2300n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vbias  vbias  0  {vdd}
vbref  vbref  0  {vdd}
xbias  ibias  vbias  vbref  bias_source

* ----------------------------------------------------------------------------
* Enable from a logic driver on vddd
* ----------------------------------------------------------------------------

ven    en_n   0  pulse({vddd} 0 {t_on} 80p 80p {t_off - t_on} 10u)
xden   en     en_n   vddd   0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Blocks and island load
* ----------------------------------------------------------------------------

xhdr   vdda   0  ibias  en  vddi  puf_header
xpg    vdda   0  vddi   pg        puf_pgood

* pg load, the synchroniser input on vddd
* Wires of about 100 um of Metal2 at 0.1 fF/um, as in the macro.
xlpg   pg_l   pg     vddd   0  sg13g2_inv_1
xcwpg  pg     0  cparasitic  c=10f
xcwen  en     0  cparasitic  c=10f

* array and reset generator, about 2 pF
xcarr  vddi   0  cap_cmim  w=36u  l=36u

* evaluation load, 1 ns
* The resistor sets most of the current. The load draws about 0.8 pC at
* ss, 1.08 V, -40 C and 1.2 pC at ff, 1.32 V, 125 C.
veval  ev_g   0  pulse(0 {vdd} {t_eval} 80p 80p 1n 10u)
vload  vddi   ld_a   0
xrld   ld_a   ld_b   0  rppd  w=2u  l=9u
xmld   ld_b   ev_g   0  0  sg13_lv_nmos  w=8u  l=0.13u

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.tran 50p {t_end} 0 1n
.save v(en) v(vddi) v(pg) v(xhdr.hgate) v(ibias) v(vdda) i(vdda) i(vbias) i(vload)

* ramp, power-good and header fully on
.meas tran t_en        when v(en)='vddd/2' rise=1
.meas tran t_ramp      when v(vddi)='0.9*vdd' rise=1
.meas tran t_pg        when v(pg)='vdd/2' rise=1
.meas tran t_gate      when v(xhdr.hgate)=0.05 fall=1
.meas tran v_pg        find v(vddi) when v(pg)='vdd/2' rise=1
.meas tran ramp_ns     param='(t_ramp - t_en) * 1e9'
.meas tran pg_ns       param='(t_pg - t_en) * 1e9'
.meas tran pg_vddi_pct param='v_pg / vdd * 100'
.meas tran gate_on_ns  param='(t_gate - t_en) * 1e9'

* evaluation load
.meas tran v_min       min v(vddi) from={t_eval} to={t_eval + 10n}
.meas tran q_load      integ i(vload) from={t_eval - 1n} to={t_eval + 5n}
.meas tran droop_pct   param='(1 - v_min / vdd) * 100'
.meas tran q_eval_pc   param='q_load * 1e12'

* bias while enabled
.meas tran i_on        avg i(vbias) from={t_eval + 300n} to={t_off - 100n}
.meas tran ibias_ua    param='-i_on * 1e6'

* energy of the cycle, from just before en rises to the end of discharge
.meas tran q_vdda      integ i(vdda) from={t_on - 50n} to={t_off + 300n}
.meas tran q_bias      integ i(vbias) from={t_on - 50n} to={t_off + 300n}
.meas tran e_cycle_pj  param='-(q_vdda + q_bias) * vdd * 1e12'

* sleep, after the island has discharged
.meas tran i_vdda      avg i(vdda) from={t_end - 150n} to={t_end}
.meas tran i_bias      avg i(vbias) from={t_end - 150n} to={t_end}
.meas tran leak_na     param='-(i_vdda + i_bias) * 1e9'
.meas tran d_ibias     avg par('v(ibias) - v(vdda)') from={t_end - 150n} to={t_end}
.meas tran ibias_sleep_mv param='d_ibias * 1e3'

.end
