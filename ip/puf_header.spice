* ============================================================================
* puf_header.spice   Island header with soft-start driver and clamp
* ============================================================================

.subckt puf_header vdda vss ibias en vddi

* ----------------------------------------------------------------------------
* Enable rebuffer on vdda
* ----------------------------------------------------------------------------
* en arrives from vddd, up to 0.24 V below vdda. The first PMOS is long so
* that a low-swing high level leaves it only weakly conducting.
* Devices that are off in sleep with vdda across them use NMOS at the minimum
* length and PMOS at 0.3 um, where each leaks least. The lv NMOS threshold
* falls with length (about 0.11 V at 2 um at ff, 125 C).

xmi1p  enb    en     vdda   vdda  sg13_lv_pmos  w=0.3u   l=0.5u
xmi1n  enb    en     vss    vss   sg13_lv_nmos  w=0.3u   l=0.13u
xmi2p  ena    enb    vdda   vdda  sg13_lv_pmos  w=0.6u   l=0.3u
xmi2n  ena    enb    vss    vss   sg13_lv_nmos  w=0.6u   l=0.13u

* clamp enable, slow to rise
* The long PMOS holds the clamp off until about 1.5 ns after the header gate
* is pulled up, so no crowbar flows through header and clamp.
xmi3p  enc    ena    vdda   vdda  sg13_lv_pmos  w=0.15u  l=4u
xmi3n  enc    ena    vss    vss   sg13_lv_nmos  w=0.3u   l=0.13u

* pass-switch enable, slow to rise
* The pin sits at its source supply in sleep and holds only a few fF. A fast
* pass switch pulled it to the mirror level at 2 to 7 V/ns and drew 5 to
* 9 uA from the bias line. The long PMOS turns the switch on over about
* 2 ns, which cuts the slew six- to ninefold and the kick to under 3 uA. A
* pin capacitor was not used, because its charge lands on nbias and steps
* the header on.
xmi4p  enp    enb    vdda   vdda  sg13_lv_pmos  w=0.15u  l=4u
xmi4n  enp    enb    vss    vss   sg13_lv_nmos  w=0.3u   l=0.13u

* ----------------------------------------------------------------------------
* Bias mirror, 1:4
* ----------------------------------------------------------------------------
* nbias is held at ground in sleep and the pin is cut off, so the pin draws
* nothing and rises towards its source supply. Starting nbias from ground
* rather than from the pin level avoids a current spike on the header gate.

xmpass nbias  enp    ibias  vss   sg13_lv_nmos  w=0.3u   l=0.13u
xmrst  nbias  enb    vss    vss   sg13_lv_nmos  w=0.15u  l=0.13u
xmdio  nbias  nbias  vss    vss   sg13_lv_nmos  w=1u     l=2u
xmsink hgate  nbias  nsink  vss   sg13_lv_nmos  w=4u     l=2u   ng=4

* sink cut-off in sleep
* The long sink alone would leak about 100 nA at ff, 125 C.
xmsw   nsink  ena    vss    vss   sg13_lv_nmos  w=1u     l=0.13u

* ----------------------------------------------------------------------------
* Header gate driver
* ----------------------------------------------------------------------------
* The mirror alone pulls hgate down, so it falls at a set rate and the island
* ramps over about 25 ns instead of in one step. The pull-up is strong, so
* the header turns off within 1 ns.

xmpu   hgate  ena    vdda   vdda  sg13_lv_pmos  w=2u     l=0.13u

* ----------------------------------------------------------------------------
* Header
* ----------------------------------------------------------------------------
* L = 0.3 um gives the lowest on-resistance for a given off leakage (about
* 1.9 nA/um at ff, 1.32 V, 125 C). 44 um keeps the header near 86 nA off and
* about 115 ohm on at ss, 1.08 V, -40 C (the 78 nA and 127 ohm of 40 um,
* scaled by width). Its drop while the 64 cells draw
* their M2 current set most of the island droop at ff_hot, where 40 um gave
* 9.9%. Fingers are kept near 5 um because the model reports an optimistic
* leakage for single fingers over 10 um.

xmhdr  vddi   hgate  vdda   vdda  sg13_lv_pmos  w=44u    l=0.3u  ng=8

* ----------------------------------------------------------------------------
* Island clamp and decoupling
* ----------------------------------------------------------------------------

xmclp  vddi   enc    vss    vss   sg13_lv_nmos  w=1u     l=0.13u

* PMOS capacitor, about 7 pF in inversion
* A PMOS leaks about five times less gate current than an NMOS of the same
* area. L = 2 um keeps the channel RC near 60 ps, well inside the 1 ns load.
xmdec  vddi   vss    vddi   vddi  sg13_lv_pmos  w=300u   l=2u    ng=30

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* hgate spans the 8 header fingers and the driver, about 100 um of Metal1
* and Metal2 at 0.1 fF/um. The enable and bias nets are short local wires.

xcwhg  hgate  vss  cparasitic  c=10f
xcwnb  nbias  vss  cparasitic  c=2f
xcwib  ibias  vss  cparasitic  c=5f
xcwea  ena    vss  cparasitic  c=3f
xcweb  enb    vss  cparasitic  c=3f
xcwec  enc    vss  cparasitic  c=2f
xcwep  enp    vss  cparasitic  c=2f

.ends puf_header
