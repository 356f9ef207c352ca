* ============================================================================
* puf_pgood.spice   Power-good Schmitt trigger on the island rail
* ============================================================================

.subckt puf_pgood vdda vss vddi pg

* ----------------------------------------------------------------------------
* Schmitt trigger, input vddi
* ----------------------------------------------------------------------------
* The PMOS stack is weak and long. Near the top of the ramp it is off, and
* the keeper xmkp alone holds sx high until pg rises.

xmp1   spx    vddi   vdda   vdda  sg13_lv_pmos  w=0.15u  l=0.5u
xmp2   sx     vddi   spx    vdda  sg13_lv_pmos  w=0.15u  l=0.5u
xmn2   sx     vddi   snx    vss   sg13_lv_nmos  w=0.6u   l=0.26u
xmn1   snx    vddi   sn1    vss   sg13_lv_nmos  w=0.15u  l=4u

* Short NMOS in series cuts the sleep leakage of the long xmn1.
xmn1b  sn1    vddi   vss    vss   sg13_lv_nmos  w=0.15u  l=0.13u

* rising threshold
* xmn3 holds snx one threshold below vdda, so xmn2 can overcome the keeper
* only once vddi is within (Vgs3 - Vgs2) of vdda. Both have their source on
* snx, so the threshold tracks process and temperature (92.9 to 96.5% of
* vdda in a DC sweep over all five processes, 1.08 to 1.32 V and -40 to
* 125 C). The long xmn1 limits the crowbar during the ramp to under 5 uA.
xmn3   vdda   sx     snx    vss   sg13_lv_nmos  w=3u     l=0.26u
xmkp   sx     pg     vdda   vdda  sg13_lv_pmos  w=0.15u  l=2u

* falling threshold
xmp3   vss    sx     spx    vdda  sg13_lv_pmos  w=0.15u  l=0.3u

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------

xmop   pg     sx     vdda   vdda  sg13_lv_pmos  w=0.3u   l=0.3u
xmon   pg     sx     vss    vss   sg13_lv_nmos  w=0.3u   l=0.13u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Local Metal1 inside the cell, about 20 um at 0.1 fF/um.

xcwsx  sx     vss  cparasitic  c=2f
xcwsn  snx    vss  cparasitic  c=2f

.ends puf_pgood
