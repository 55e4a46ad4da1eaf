* dip of H at the first hold-to-track edge after $start, each side below both its held and its
* tracked level; the caller sets stage1, edge and dip_max
meas tran dip_edge_$edge when stage1=-0.057 rise=1 td=$start
let before = dip_edge_$edge - 20e-12
let after = dip_edge_$edge + 300e-12
foreach side hp hn
  meas tran held_$side$edge find v(xdut.xfront.xcore_$side) at=$&before
  meas tran tracked_$side$edge find v(xdut.xfront.xcore_$side) at=$&after
  meas tran low_$side$edge min v(xdut.xfront.xcore_$side) from=$&before to=$&after
  let lower = (held_$side$edge + tracked_$side$edge - abs(held_$side$edge - tracked_$side$edge))/2
  let dip = (lower - low_$side$edge)*1e3
  if dip > $dip_max
    set dip_max = "$&dip"
  end
end
