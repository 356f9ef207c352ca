whole macro, one wake, evaluate, read-out and power-down cycle
* ============================================================================
* macro.sp   Whole pufrise macro on transistors, one full cycle
* ============================================================================

.include ../ip/pufrise.spice
.include bias_source.spice
.include host_logic.spice

* solver
* The bench keeps the configured gear integration at reltol 1e-4, with
* 0.5 ns steps at most. Every looser setting tried stopped at some corner,
* trtol 2 at reltol 1e-3 as well once the sequencer was synthesised again,
* and with 1 ns steps the present cell stopped in the island ramp at
* ss_cold (pufrise design failures, Sections 4.5, 4.11 to 4.18). KLU
* replaces the default sparse solver; the deck has no .noise, which KLU
* breaks.
.option klu

* ----------------------------------------------------------------------------
* Supplies, bias and host
* ----------------------------------------------------------------------------
* The bias branch counts in the energy.
* rst_n is released at 5 ns. After two clocks of synchronisation and eight of
* DOWN the sequencer takes a wake first sampled at 170 ns, so the wake at
* 185 ns leaves one clock of margin.
* clk is driven by the ideal host_clock, which takes fewer time points at
* each edge than the buffer pair, held at rest on clk_held. No series
* resistance is added, because the pin drives only the clock inputs of the
* sequencer's standard cells.

vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vbias  vbias  0  {vdd}
vbref  vbref  0  {vdd}

xbias  ibias  vbias  vbref  bias_source
xhost  vddd  clk_held  rst_n  wake  key  key_valid  busy  fault  host_logic  t_reset=5n  t_wake=185n  buffered=0
xclock clk  host_clock

xdut   vdda  vddd  0  ibias  clk  rst_n  wake  key  key_valid  busy  fault  pufrise

* ----------------------------------------------------------------------------
* Run and dump
* ----------------------------------------------------------------------------

.control
let logic = @vddd[dc]
let half = logic / 2
save key key_valid wake busy vdda#branch vbias#branch
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    set node = "xdut.xana.xarr.xc{$row}_{$column}"
    save {$node}.q {$node}.qb
  end
end

* one cycle, ended when busy falls for the second time
* busy falls first when DOWN ends after reset, about 190 ns in, and again
* when the island has been discharged after the cycle, 1.6 us or more after
* the wake. The stop time only bounds a run that never gets there.
stop when time > 1u when v(busy) < $&half
tran 50p 2.4u 0 0.5n

let supply = @vdda[dc]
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

* solver effort, for the run-time table
rusage accept rejected totiter trantime
.endc
