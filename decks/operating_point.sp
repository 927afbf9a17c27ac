* {title}
{models}
.temp {temperature}
.option gmin={gmin}
vd d 0 {vds}
vg g 0 {vgs}
xdut d g 0 0 {model} w={w} l={l}
.control
set numdgt=12
op
let current = -i(vd)
print current
.endc
.end
