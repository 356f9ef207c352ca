* ============================================================================
* host_logic.spice   Host clock, reset and wake drivers, output loads
* ============================================================================

.subckt host_logic vddd clk rst_n wake key key_valid busy fault
+ t_clk=20n  t_reset=5n  t_wake=185n  t_wake_width=100n  buffered=1

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* The host clock reaches the pin through a kit buffer pair, as from a clock
* tree, so clk has the edges and drive of real cells. clk first rises at
* t_clk/2. With buffered=0 the pair is held at rest and host_clock drives
* the pin. The pair stays in the netlist, because the devices after it take
* their mismatch draws by netlist position.

vclk   clk_src  0      pulse(0 {buffered * vddd} {t_clk/2 - 100p} 200p 200p {t_clk/2 - 200p} {t_clk})
xcko   clk_b    clk_src  vddd  0  sg13g2_inv_1
xckd   clk      clk_b    vddd  0  sg13g2_inv_4

* route to the macro pin, about 200 um of Metal2 at 0.1 fF/um
xcwck  clk      0      cparasitic  c=20f

* ----------------------------------------------------------------------------
* Reset and wake
* ----------------------------------------------------------------------------

vrst   rst_src  0  pulse({vddd} 0 {t_reset} 200p 200p 1 2)
vwake  wake_src 0  pulse({vddd} 0 {t_wake} 200p 200p {t_wake_width} 1)
xrst   rst_n    rst_src   vddd  0  sg13g2_inv_1
xwake  wake     wake_src  vddd  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Outputs, loaded by host inputs
* ----------------------------------------------------------------------------

xlkey  key_l    key        vddd  0  sg13g2_inv_1
xlval  valid_l  key_valid  vddd  0  sg13g2_inv_1
xlbusy busy_l   busy       vddd  0  sg13g2_inv_1
xlflt  fault_l  fault      vddd  0  sg13g2_inv_1
.ends host_logic

* ----------------------------------------------------------------------------
* Ideal clock
* ----------------------------------------------------------------------------
* The same 200 ps edges at the same times as the buffered clock, straight on
* the pin.

.subckt host_clock clk  t_clk=20n
vpin   clk  0  pulse(0 {vddd} {t_clk/2 - 100p} 200p 200p {t_clk/2 - 200p} {t_clk})
.ends host_clock
