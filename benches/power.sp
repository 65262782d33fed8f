power: average slice power at 100 Mframe/s in normal mode, pattern at 1 mV pulses
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param pulses=1 code=32

* The average runs over 15 frames after 5 settled ones, whole frames from a WIN_E rise.
.tran 5p 205n 0 10p
.save i(Vdd) v(vdd)

.control
run
meas tran supply_current avg i(Vdd) from=54n to=204n
let average_mw = abs(supply_current) * v(vdd)[0] * 1e3
let average_ua = abs(supply_current) * 1e6
echo "average_ua = $&average_ua"
echo "average_mw = $&average_mw"
.endc
.end
