testmux_timing: test-mode changeover in the window gap, and the detector path settling
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param test_en=1 strobe_en=0

* Frame 1 of the slice in test mode. The replica must connect after the early
* window switch is off, and the test pin must be off before the late window
* switch is on, all timed at half supply on the PMOS gates.
.save v(vdd) v(xslice.xmux.p_t) v(xslice.xmux.p_r) v(xslice.xcore.xsw.p_e) v(xslice.xcore.xsw.p_l) v(xslice.inp)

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
.endc
.end
