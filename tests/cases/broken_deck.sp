* deliberately broken test deck: x1 names a subcircuit that no file defines
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vin_a a 0 pwl(0 0 20p 0 100p 1.8)
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__no_such_cell
cload y 0 1f
.control
tran 1p 200p
meas tran charge_vpwr integ i(vpwr) from=0 to=200p
meas tran charge_vgnd integ i(vgnd) from=0 to=200p
echo "point 0 $&charge_vpwr $&charge_vgnd"
wrdata wave0 v(a) v(y) i(vpwr) i(vgnd) i(vin_a)
echo "points 1"
.endc
.end
