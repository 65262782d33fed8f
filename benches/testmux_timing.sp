testmux_timing: test-mode changeover in the window gap, and settling of INP from each source
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param test_en=1 strobe_en=0

* Frame 1 of the slice in test mode. The replica must connect after the early
* window switch is off, and the test pin must be off before the late window
* switch is on, all timed at half supply on the PMOS gates.
.save v(vdd) v(xslice.xmux.p_t) v(xslice.xmux.p_r) v(xslice.xcore.xsw.p_e) v(xslice.xcore.xsw.p_l) v(xslice.inp)
.save v(vtest) v(vrep)

.control
tran 5p 16.6n 0 20p
let half = v(vdd)[0] / 2
meas tran early_off when v(xslice.xcore.xsw.p_e)=$&half rise=1 from=14.5n
meas tran replica_on when v(xslice.xmux.p_r)=$&half fall=1 from=14.5n
meas tran test_off when v(xslice.xmux.p_t)=$&half rise=1 from=14.5n
meas tran late_on when v(xslice.xcore.xsw.p_l)=$&half fall=1 from=14.5n
let replica_after_early_ps = (replica_on - early_off) * 1e12
let test_off_before_late_ps = (late_on - test_off) * 1e12
echo "replica_after_early_ps = $&replica_after_early_ps"
echo "test_off_before_late_ps = $&test_off_before_late_ps"

* DETECTOR PATH
* Normal mode, a 10 mV step on VDET well away from any window
alterparam test_en=0
alterparam level=10m
reset
tran 5p 14n 0 5p
meas tran v0 find v(xslice.inp) at=12.9n
meas tran v1 find v(xslice.inp) at=13.9n
let target = v0 + 0.632 * (v1 - v0)
meas tran t63 when v(xslice.inp)=$&target rise=1 from=12.95n
let tau_vdet_ps = (t63 - 13.0n) * 1e12
echo "tau_vdet_ps = $&tau_vdet_ps"

* TEST AND REPLICA PATHS
* The test pin settles through 1 kohm and 6 pF and the replica pin through
* 100 ohm and 2 pF, so INP is timed against its own pin: for a first-order
* path the area between pin and INP over a step, divided by the step INP
* makes, is the time constant. Each source steps by 10 mV far from any window
* edge while it is connected, and a run without the step is subtracted.
alterparam test_en=1
alterparam level=0
reset
tran 5p 19.4n 0 5p
let lag_test = integ(v(vtest) - v(xslice.inp))
let lag_replica = integ(v(vrep) - v(xslice.inp))
meas tran area_test find lag_test at=13.8n
meas tran area_test_0 find lag_test at=10.5n
meas tran inp_test find v(xslice.inp) at=13.8n
meas tran inp_test_0 find v(xslice.inp) at=10.5n
meas tran area_replica find lag_replica at=19.3n
meas tran area_replica_0 find lag_replica at=16.6n
meas tran inp_replica find v(xslice.inp) at=19.3n
meas tran inp_replica_0 find v(xslice.inp) at=16.6n
let base_area_test = area_test - area_test_0
let base_move_test = inp_test - inp_test_0
let base_area_replica = area_replica - area_replica_0
let base_move_replica = inp_replica - inp_replica_0
set base_area_test = "$&base_area_test"
set base_move_test = "$&base_move_test"
set base_area_replica = "$&base_area_replica"
set base_move_replica = "$&base_move_replica"
let test_dc = @vtest_src[dc]
let test_step = test_dc + 10m
set test_dc = "$&test_dc"
set test_step = "$&test_step"
alter @vtest_src[pulse] = [ $test_dc $test_step 10.5n 50p 50p 1u 2u ]
tran 5p 13.9n 0 5p
let lag_test = integ(v(vtest) - v(xslice.inp))
meas tran area_test find lag_test at=13.8n
meas tran area_test_0 find lag_test at=10.5n
meas tran inp_test find v(xslice.inp) at=13.8n
meas tran inp_test_0 find v(xslice.inp) at=10.5n
let tau_vtest_ps = (area_test - area_test_0 - $base_area_test) / (inp_test - inp_test_0 - $base_move_test) * 1e12
echo "tau_vtest_ps = $&tau_vtest_ps"

alter @vtest_src[pulse] = [ $test_dc $test_dc 10.5n 50p 50p 1u 2u ]
let replica_dc = @vrep_src[dc]
let replica_step = replica_dc + 10m
alter @vrep_src[pulse] = [ $&replica_dc $&replica_step 16.6n 50p 50p 1u 2u ]
tran 5p 19.4n 0 5p
let lag_replica = integ(v(vrep) - v(xslice.inp))
meas tran area_replica find lag_replica at=19.3n
meas tran area_replica_0 find lag_replica at=16.6n
meas tran inp_replica find v(xslice.inp) at=19.3n
meas tran inp_replica_0 find v(xslice.inp) at=16.6n
let tau_vrep_ps = (area_replica - area_replica_0 - $base_area_replica) / (inp_replica - inp_replica_0 - $base_move_replica) * 1e12
echo "tau_vrep_ps = $&tau_vrep_ps"
.endc
.end
