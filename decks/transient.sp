* {title}
{models}
{subcircuit}
.temp {temperature}
.option gmin={gmin} method=gear
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{sources}
x1 {nodes} {cell}
cload {output} 0 1f
.control
set filetype=binary
compose point_load values {loads}
compose point_start values {starts}
compose point_ramp values {ramps}
compose edge_pairs values {edge_pairs}
compose edge_times values {edge_times}
compose edge_shares values {edge_shares}
compose point_stop values {stops}
compose point_step values {steps}
compose point_limit values {limits}
let point_count = {count}
let point = 0
while point < point_count
  setplot const
  let this_load = point_load[point]
  let this_start = point_start[point]
  let this_end = {vdd} - this_start
  let this_ramp = point_ramp[point]
  let this_stop = point_stop[point]
  let this_step = point_step[point]
  let this_limit = point_limit[point]
  alter cload = $&this_load
  let edge_wave = edge_times * ({lead} + edge_pairs * this_ramp) + edge_shares * (this_start + edge_pairs * (this_end - this_start))
  alter @{stimulus}[pwl] = edge_wave
  tran $&this_step $&this_stop 0 $&this_limit
  meas tran charge_vpwr integ i(vpwr) from=0 to=$&const.this_stop
  meas tran charge_vgnd integ i(vgnd) from=0 to=$&const.this_stop
  echo "point $&const.point $&charge_vpwr $&charge_vgnd"
  write wave$&const.point v({input}) v({output}) i(vpwr) i(vgnd) i({stimulus})
  destroy
  setplot const
  let point = point + 1
end
echo "points $&point_count"
.endc
.end
