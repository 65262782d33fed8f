integrator: zero-input difference, early and late gains, test-mode against normal-mode difference
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param code=32 strobe_en=0

* ACCURACY
* A 1% gain match is 20 uV on a 2 mV difference of two 1.2 V nodes, below the
* 36 uV that the include's reltol resolves, so this bench tightens it.
.options reltol=1e-6

* Each case is one settled frame and frame 1, whose integrators are read at
* 6.75 ns, after the late window has closed at every corner on the extracted
* core. A difference is V(int_l) - V(int_e).
.save v(xslice.inte) v(xslice.intl)

.control
alterparam test_en=0
alterparam level=0
alterparam level_late=0
alterparam vtest=0
reset
tran 5p 16.8n 0 100p
meas tran late_end find v(xslice.intl) at=16.75n
meas tran early_end find v(xslice.inte) at=16.75n
let difference = late_end - early_end
set d_zero = "$&difference"

alterparam level=1m
reset
tran 5p 16.8n 0 100p
meas tran late_end find v(xslice.intl) at=16.75n
meas tran early_end find v(xslice.inte) at=16.75n
let difference = late_end - early_end
set d_early = "$&difference"

alterparam level=0
alterparam level_late=1m
reset
tran 5p 16.8n 0 100p
meas tran late_end find v(xslice.intl) at=16.75n
meas tran early_end find v(xslice.inte) at=16.75n
let difference = late_end - early_end
set d_late = "$&difference"

alterparam test_en=1
alterparam level_late=0
reset
tran 5p 16.8n 0 100p
meas tran late_end find v(xslice.intl) at=16.75n
meas tran early_end find v(xslice.inte) at=16.75n
let difference = late_end - early_end
set d_test_zero = "$&difference"

alterparam vtest=1m
reset
tran 5p 16.8n 0 100p
meas tran late_end find v(xslice.intl) at=16.75n
meas tran early_end find v(xslice.inte) at=16.75n
let difference = late_end - early_end
set d_test_level = "$&difference"

* GAINS AND INPUT-REFERRED FIGURES
let gain_early = ($d_zero - $d_early) / 1m
let gain_late = ($d_late - $d_zero) / 1m
let zero_offset_mv = abs($d_zero) / gain_early * 1e3
let gain_match_pct = abs(gain_early - gain_late) / (gain_early + gain_late) * 200
let mode_difference_mv = abs($d_test_zero - $d_zero) / gain_early * 1e3
let test_gain = ($d_test_zero - $d_test_level) / 1m / gain_early
echo "gain_early = $&gain_early"
echo "gain_late = $&gain_late"
echo "zero_offset_mv = $&zero_offset_mv"
echo "gain_match_pct = $&gain_match_pct"
echo "mode_difference_mv = $&mode_difference_mv"
echo "test_gain = $&test_gain"
.endc
.end
