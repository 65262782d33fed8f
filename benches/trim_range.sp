trim_range: integrator difference over the trim codes, referred to a level on VDET and to a level on VTEST
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param test_en=0 strobe_en=0

* ACCURACY
* The unit is a 2.6 mV difference of two 1.2 V nodes, which the include's reltol
* resolves only to about 1.4%, so this bench tightens it.
.options reltol=1e-6

* The input-referred unit is the VDET level in normal mode that moves the
* difference by as much as the code does, taken at mid-scale with a 1 mV level.
* The tester unit is the same for a VTEST level in test mode, printed under
* its own names because the test path passes only part of a level.
.save v(xslice.inte) v(xslice.intl)

.control

* NORMAL MODE
alterparam code=0
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set d_c0 = "$&difference"

alterparam code=31
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set d_c31 = "$&difference"

alterparam code=32
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set d_c32 = "$&difference"

alterparam code=63
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set d_c63 = "$&difference"

alterparam code=32
alterparam level=1m
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set d_level = "$&difference"

* TEST MODE
alterparam level=0
alterparam test_en=1
alterparam code=0
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set t_c0 = "$&difference"

alterparam code=63
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set t_c63 = "$&difference"

alterparam code=32
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set t_c32 = "$&difference"

alterparam vtest=1m
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set t_level = "$&difference"

* INPUT-REFERRED FIGURES
* A higher code sinks more from the late integrator, a positive level raises the early one.
let unit = ($d_c32 - $d_level) / 1m
let low_span_mv = ($d_c0 - $d_c32) / unit * 1e3
let high_span_mv = ($d_c32 - $d_c63) / unit * 1e3
let half_span_mv = low_span_mv
if high_span_mv lt half_span_mv
  let half_span_mv = high_span_mv
end
let lsb_mv = ($d_c0 - $d_c63) / unit / 63 * 1e3
let step_31_32_lsb = ($d_c31 - $d_c32) / unit * 1e3 / lsb_mv

* TESTER-UNIT FIGURES
let tester_unit = ($t_c32 - $t_level) / 1m
let tester_low_span_mv = ($t_c0 - $t_c32) / tester_unit * 1e3
let tester_high_span_mv = ($t_c32 - $t_c63) / tester_unit * 1e3
let tester_half_span_mv = tester_low_span_mv
if tester_high_span_mv lt tester_half_span_mv
  let tester_half_span_mv = tester_high_span_mv
end
let tester_lsb_mv = ($t_c0 - $t_c63) / tester_unit / 63 * 1e3
let test_path_gain = tester_unit / unit

echo "low_span_mv = $&low_span_mv"
echo "high_span_mv = $&high_span_mv"
echo "half_span_mv = $&half_span_mv"
echo "lsb_mv = $&lsb_mv"
echo "step_31_32_lsb = $&step_31_32_lsb"
echo "tester_half_span_mv = $&tester_half_span_mv"
echo "tester_lsb_mv = $&tester_lsb_mv"
echo "test_path_gain = $&test_path_gain"
.endc
.end
