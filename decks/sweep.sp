* {title}
{models}
.temp {temperature}
.option gmin={gmin} method=gear
vd d 0 dc 0 pwl(0 0 1 0)
vg g 0 dc 0 pwl(0 0 1 0)
xdut d g 0 0 {model} w={w} l={l}
.control
set numdgt=12
set wr_vecnames
set wr_singlescale
alter vd dc = {vds_linear}
dc vg 0 {vdd} {step}
let vgs = v(g)
let id = -i(vd)
wrdata idvg_lin vgs id
alter vd dc = {vdd}
dc vg 0 {vdd} {step}
let vgs = v(g)
let id = -i(vd)
wrdata idvg_sat vgs id
alter vd dc = 0
dc vd 0 {vdd} {step} vg {vgs_first} {vdd} {vgs_step}
let vds = v(d)
let vgs = v(g)
let id = -i(vd)
wrdata idvd vds vgs id
alter vg dc = 0
alter vd dc = 0
alter @vg[pwl] = [ 0 0 {ramp} {vdd} ]
tran {ramp_step} {ramp} 0 {ramp_step}
let q = integ(-i(vg))
let vgs = v(g)
linearize vgs q
wrdata gate vgs q
alter @vg[pwl] = [ 0 0 {ramp} 0 ]
alter @vd[pwl] = [ 0 0 {ramp} {vdd} ]
tran {ramp_step} {ramp} 0 {ramp_step}
let q = integ(-i(vd))
let q_gate = integ(-i(vg))
let vds = v(d)
linearize vds q q_gate
wrdata drain vds q q_gate
.endc
.end
