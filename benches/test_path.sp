test_path: test-path gain and test-mode against normal-mode difference at code 32
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param code=32 strobe_en=0 gap_current=0

* A 1.5 fC charge on VDET in the middle of the dump gap, for the gap weight
Igap 0 vdet PULSE(0 {gap_current} 15.05n 5p 5p 10p 100n)

* Each case is one settled frame and frame 1, whose integrators are read at
* 6.75 ns, after the late window has closed at every corner on the extracted
* core. A difference is V(int_l) - V(int_e). The level on VDET
* covers the early window in normal mode, and the same level on VTEST is
* carried through the test mux in test mode.
.save v(xslice.inte) v(xslice.intl) v(xslice.inp) v(vrep)

.control
* NORMAL MODE
alterparam test_en=0
alterparam level=0
alterparam vtest=0
reset
tran 5p 16.8n 0 100p
meas tran late_end find v(xslice.intl) at=16.75n
meas tran early_end find v(xslice.inte) at=16.75n
let difference = late_end - early_end
set d_normal_zero = "$&difference"
let area = integ(v(xslice.inp) - v(vrep))
meas tran area_end find area at=16.75n
set area_zero = "$&area_end"

alterparam level=1m
reset
tran 5p 16.8n 0 100p
meas tran late_end find v(xslice.intl) at=16.75n
meas tran early_end find v(xslice.inte) at=16.75n
let difference = late_end - early_end
set d_normal_level = "$&difference"

* TEST MODE
alterparam test_en=1
alterparam level=0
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

* DUMP GAP
alterparam test_en=0
alterparam vtest=0
alterparam gap_current=100u
reset
tran 5p 16.8n 0 100p
meas tran late_end find v(xslice.intl) at=16.75n
meas tran early_end find v(xslice.inte) at=16.75n
let difference = late_end - early_end
set d_gap = "$&difference"
let area = integ(v(xslice.inp) - v(vrep))
meas tran area_end find area at=16.75n
set area_gap = "$&area_end"

* GAINS AND INPUT-REFERRED FIGURES
let gain_vdet = ($d_normal_zero - $d_normal_level) / 1m
let gain_vtest = ($d_test_zero - $d_test_level) / 1m
let test_gain = gain_vtest / gain_vdet
let mode_difference_signed_mv = ($d_test_zero - $d_normal_zero) / gain_vdet * 1e3
let mode_difference_mv = abs(mode_difference_signed_mv)
* The weight is 1 for a disturbance that counts as fully as one in the late
* window and 0 for one that the dump gap hides.
let gap_weight = ($d_gap - $d_normal_zero) / (gain_vdet * ($area_gap - $area_zero) / 1n)
echo "gain_vdet = $&gain_vdet"
echo "gain_vtest = $&gain_vtest"
echo "test_gain = $&test_gain"
echo "mode_difference_signed_mv = $&mode_difference_signed_mv"
echo "mode_difference_mv = $&mode_difference_mv"
echo "gap_weight = $&gap_weight"
.endc
.end
