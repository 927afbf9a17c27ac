* {title}
{models}
{subcircuit}
.temp {temperature}
.option gmin={gmin}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{sources}
x1 {nodes} {cell}
.control
{states}
let point_count = {count}
let point = 0
while point < point_count
  setplot const
{alters}
  op
  let current_vpwr = i(vpwr)
{currents}
  echo "point $&const.point $&current_vpwr {echoes}"
  destroy
  setplot const
  let point = point + 1
end
echo "points $&point_count"
.endc
.end
