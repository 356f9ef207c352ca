puf_cell M2 transfer: storage-node curves with reset released and the loads on
* ============================================================================
* m2_transfer.sp   DC curves of the puf_cell half circuits in M2
* ============================================================================

.include ../ip/puf_cell.spice

.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Two cells in M2
* ----------------------------------------------------------------------------
* One storage node of each cell is held by the sweep, which opens the loop
* there, so the other node follows its own half circuit: q against qb in
* xleft and qb against q in xright.
vsup   vddi   0      {vdd}
vrst   rst    0      0
vrstd  rstd   vddi   0
xleft  vddi   0      rst  rstd  0  vddi  blleft   puf_cell
xright vddi   0      rst  rstd  0  vddi  blright  puf_cell

vdrive drive      0      0
vqb    xleft.qb   drive  0
vq     xright.q   drive  0

.control
save v(drive) v(xleft.q) v(xright.qb)
let spacing = supply / 216
dc vdrive 0 $&supply $&spacing

echo "# m2 transfer dump" > m2_transfer.dump
echo "pass transfer" >> m2_transfer.dump
echo "vdd $&supply" >> m2_transfer.dump
set fields = ( sweep q qb )
set index = 1
foreach node drive xleft.q xright.qb
  let values = v($node)
  set line = "$fields[$index]"
  let k = 0
  while k < length(values)
    let value = values[k]
    set line = "$line $&value"
    let k = k + 1
  end
  echo "$line" >> m2_transfer.dump
  let counter = $index + 1
  set index = "$&counter"
end
echo "end 1" >> m2_transfer.dump
.endc

.end
