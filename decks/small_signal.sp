* {title}
{models}
.temp {temperature}
.option gmin={gmin}
vd d 0 dc 0 ac {drain_ac}
vg g 0 dc 0 ac {gate_ac}
xdut d g 0 0 {model} w={w} l={l}
.control
compose magnitudes values {magnitudes}
let point_count = {count}
let point = 0
while point < point_count
  setplot const
  let this_bias = {sign} * magnitudes[point]
  alter {source} dc = $&this_bias
  ac lin 1 {frequency} {frequency}
  let capacitance = imag(-i({source})) / (2 * pi * {frequency})
  echo "point $&const.point $&const.this_bias $&capacitance"
  destroy
  setplot const
  let point = point + 1
end
echo "points $&point_count"
.endc
.end
