* Made up for tests/playback.test, two played sources
iplay0 0 play0 pwl(
+ 0 0 10e-12 1e-4 20e-12 0 100e-12 0
+ )
rplay0 play0 0 1
iplay1 0 play1 pwl(
+ 0 0 10e-12 -2e-4 20e-12 0 100e-12 0
+ )
rplay1 play1 0 1
.control
set filetype=binary
tran 0.05p 100p
meas tran positive0 max v(play0) from=0 to=100e-12
meas tran negative0 min v(play0) from=0 to=100e-12
meas tran charge0 integ v(play0) from=0 to=100e-12
echo "play 0 $&positive0 $&negative0 $&charge0"
meas tran positive1 max v(play1) from=0 to=100e-12
meas tran negative1 min v(play1) from=0 to=100e-12
meas tran charge1 integ v(play1) from=0 to=100e-12
echo "play 1 $&positive1 $&negative1 $&charge1"
echo "plays 2"
write playback v(play0) v(play1)
.endc
.end
