puf_cell sensitivity: each device's mismatch terms against the decision, at enrollment and the extremes
* ============================================================================
* sensitivity.sp   Mismatch weights of puf_cell over supply and temperature
* ============================================================================

.include ../ip/puf_cell.spice
.include ../ip/puf_rstgen.spice
.include ../ip/puf_header.spice
.include bias_source.spice

.param vsup  = 1.2
.param t_en  = 20n
.param t_rel = 180n
.csparam t_rel = {t_rel}

* ----------------------------------------------------------------------------
* Island and reset
* ----------------------------------------------------------------------------
* The header is enabled at 20 ns and reset is released 160 ns later, as in
* the array, so the cell enters M2 from the state that M1 leaves and not
* from a balanced operating point.
vdda   vdda   0      {vsup}
vbias  vbias  0      {vsup}
vbref  vbref  0      {vsup}
xbias  ibias  vbias  vbref  bias_source
ven    ensrc  0      pwl(0 0 {t_en} 0 {t_en + 0.1n} {vsup})
ren    ensrc  en     1k
xhdr   vdda   0      ibias  en  vddi  puf_header

vrst   rsrc   0      pwl(0 {vsup} {t_rel} {vsup} {t_rel + 0.1n} 0)
rrst   rsrc   rst    1k
xrg    vddi   0      rst  rst_cell  rstd  puf_rstgen
xcrst  rst_cell  0   cparasitic  c=156f
xcrstd rstd      0   cparasitic  c=156f

* other 63 cells of the array
* Each draws the current that the cell under test draws from the island, rst
* and rstd, so M2 lasts as long and the island droops as far as in the array.
* The copies pass through 10 ps filters, in microamps as volts: drawn at once,
* they closed an algebraic loop on which a few perturbed runs stopped with a
* timestep too small.
vicell vddi      vddc      0
virst  rst_cell  rst_dut   0
virstd rstd      rstd_dut  0
bscell scell     0         v = 1e6 * i(vicell)
bsrst  srst      0         v = 1e6 * i(virst)
bsrstd srstd     0         v = 1e6 * i(virstd)
rfcell scell     fcell     1k
rfrst  srst      frst      1k
rfrstd srstd     frstd     1k
cfcell fcell     0         10f
cfrst  frst      0         10f
cfrstd frstd     0         10f
bcells vddi      0         i = 63e-6 * v(fcell)
bgrst  rst_cell  0         i = 63e-6 * v(frst)
bgrstd rstd      0         i = 63e-6 * v(frstd)

* word line off, bit line held by the idle column
xcbl   bl     0      cparasitic  c=15f
xdut   vddc   0      rst_dut  rstd_dut  0  vddc  bl  puf_cell

* ----------------------------------------------------------------------------
* Perturbation runs
* ----------------------------------------------------------------------------
* One device of each matched pair is moved by a small step of each term
* (threshold 0.5 mV, current factor 0.25%, width 1 nm, length 0.5 nm), both
* ways. The post script counts the fingers of a device as separate draws,
* as they are in the drawn cell.
* The storage-node difference is sampled from 1 ns before to 14 ns after
* delayed-reset falls, on the time grid of that condition's nominal run.

.control
set labels   = ( enroll cold_low cold_high hot_low hot_high )
set supplies = ( 1.2 1.08 1.32 1.08 1.32 )
set temps    = ( 27 -40 -40 125 125 )
set devices  = ( xmp1 xmp3 xmn1 xmn2 xmn3 xmpa xmna xmnt xmpt )
set instances = ( n.xdut.xmp1.nsg13_lv_pmos n.xdut.xmp3.nsg13_lv_pmos n.xdut.xmn1.nsg13_lv_nmos n.xdut.xmn2.nsg13_lv_nmos n.xdut.xmn3.nsg13_lv_nmos n.xdut.xmpa.nsg13_lv_pmos n.xdut.xmna.nsg13_lv_nmos n.xdut.xmnt.nsg13_lv_nmos n.xdut.xmpt.nsg13_lv_pmos )
set params   = ( delvto factuo w l )
set steps    = ( 0.5e-3 0.25e-2 1e-9 0.5e-9 )
compose offsets values 0 0.25 0.5 0.75 1 1.25 1.5 1.75 2 2.25 2.5 2.75 3 3.25 3.5 3.75 4 4.5 5 5.5 6 6.5 7 8 9 10 11 12 13 14 15

save v(xdut.q) v(xdut.qb) v(rst_cell) v(rstd) v(vddi)

echo "# sensitivity dump" > sensitivity.dump
set passes = 0
set index = 1
foreach label $labels
  set supply = $supplies[$index]
  set celsius = $temps[$index]
  alterparam vsup = $supply
  reset
  option temp = $celsius

  * nominal run sets the sample times
  tran 20p 205n 0 1n
  let half = $supply / 2
  meas tran t_cell when v(rst_cell) = $&half fall=1
  meas tran t_rstd when v(rstd) = $&half fall=1
  meas tran vmin min v(vddi) from=$&t_rel to=205n
  set t_fall = "$&t_rstd"
  let times = $t_fall - 1n + offsets * 1n
  set pass = "{$label}__nominal__none__z"
  set run_vd = "vd"
  let vd = v(xdut.q) - v(xdut.qb)
  let k = 0
  while k < length(times)
    let sample = times[k]
    meas tran found find vd at=$&sample
    set run_vd = "$run_vd $&found"
    let k = k + 1
  end
  meas tran found find v(vddi) at=$t_fall
  echo "pass $pass" >> sensitivity.dump
  echo "vdd $supply" >> sensitivity.dump
  echo "temp $celsius" >> sensitivity.dump
  echo "t_rstd $t_fall" >> sensitivity.dump
  echo "vddi $&found" >> sensitivity.dump
  echo "t_cell $&t_cell" >> sensitivity.dump
  echo "vmin $&vmin" >> sensitivity.dump
  echo "$run_vd" >> sensitivity.dump
  let counter = $passes + 1
  set passes = "$&counter"

  set which = 1
  foreach device $devices
    set instance = $instances[$which]
    set pick = 1
    foreach param $params
      set step = $steps[$pick]
      set target = "@{$instance}[{$param}]"
      let nominal = $target
      set level = "$&nominal"
      foreach sign 1 -1
        let moved = $level + $sign * $step
        set value = "$&moved"
        alter $target = $value
        tran 20p 205n 0 1n
        let vd = v(xdut.q) - v(xdut.qb)
        let times = $t_fall - 1n + offsets * 1n
        set run_vd = "vd"
        let k = 0
        while k < length(times)
          let sample = times[k]
          meas tran found find vd at=$&sample
          set run_vd = "$run_vd $&found"
          let k = k + 1
        end
        set tag = "p"
        if $sign < 0
          set tag = "m"
        end
        echo "pass {$label}__{$device}__{$param}__$tag" >> sensitivity.dump
        echo "step $step" >> sensitivity.dump
        echo "$run_vd" >> sensitivity.dump
        let counter = $passes + 1
        set passes = "$&counter"
      end
      alter $target = $level
      let counter = $pick + 1
      set pick = "$&counter"
    end
    let counter = $which + 1
    set which = "$&counter"
  end
  let counter = $index + 1
  set index = "$&counter"
end
echo "end $passes" >> sensitivity.dump
.endc

.end
