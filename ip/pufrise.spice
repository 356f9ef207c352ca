* ============================================================================
* pufrise.spice   Top of the pufrise macro
* ============================================================================
* The sequencer's gate netlist is built by make from rtl/pufrise_seq.sv.

.include pufrise_analog.spice
.include ../build/synth/pufrise_seq.spice

.subckt pufrise vdda vddd vss ibias clk rst_n wake key key_valid busy fault

xana   vdda  vss  ibias  hdr_en  rst
+      row0 row1 row2 row3 row4 row5 row6 row7
+      col0 col1 col2 col3 col4 col5 col6 col7
+      le  pg  dout  pufrise_analog

xseq   vddd  vss  clk  rst_n  wake  pg  dout  hdr_en  rst
+      row0 row1 row2 row3 row4 row5 row6 row7
+      col0 col1 col2 col3 col4 col5 col6 col7
+      le  key  key_valid  busy  fault  pufrise_seq

.ends pufrise
