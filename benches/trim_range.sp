trim_range: integrator difference over the trim codes in tester units
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param test_en=1 strobe_en=0

* Test mode throughout. The tester unit is the VTEST level that moves the
* difference by as much, taken at mid-scale with a 1 mV test level.
.save v(xslice.inte) v(xslice.intl)

.control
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
alterparam vtest=1m
reset
tran 5p 16.55n 0 100p
meas tran late_end find v(xslice.intl) at=16.5n
meas tran early_end find v(xslice.inte) at=16.5n
let difference = late_end - early_end
set d_level = "$&difference"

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
echo "low_span_mv = $&low_span_mv"
echo "high_span_mv = $&high_span_mv"
echo "half_span_mv = $&half_span_mv"
echo "lsb_mv = $&lsb_mv"
echo "step_31_32_lsb = $&step_31_32_lsb"
.endc
.end
