one_pulse: share of a bit-0 pulse that ends on the early capacitor
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param code=32 amp=1m strobe_en=0

* Frame 1 carries a bit-0 pulse. The run without pulses removes the offset and
* the DAC's share from both integrators.
.save v(xslice.inte) v(xslice.intl)

.control
alterparam pulses=0
reset
tran 5p 16.8n 0 100p
meas tran early_idle find v(xslice.inte) at=16.75n
meas tran late_idle find v(xslice.intl) at=16.75n
set e0 = "$&early_idle"
set l0 = "$&late_idle"

alterparam pulses=1
reset
tran 5p 16.8n 0 100p
meas tran early_pulse find v(xslice.inte) at=16.75n
meas tran late_pulse find v(xslice.intl) at=16.75n

let early_mv = (early_pulse - $e0) * 1e3
let late_mv = (late_pulse - $l0) * 1e3
let share_pct = early_mv / (early_mv + late_mv) * 100
echo "early_mv = $&early_mv"
echo "late_mv = $&late_mv"
echo "share_pct = $&share_pct"
.endc
.end
