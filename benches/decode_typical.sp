decode_typical: 64 frames of PRBS7 at 1 mV pulses, trim code at mid-scale
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param pulses=1 code=32

* Frame 0 settles; the decision of frame n is taken at the WIN_E rise of frame n + 1.
.tran 10p 655n 0 20p
.save v(dout) v(pattern) v(vdd)

.control
run
linearize v(dout) v(pattern) v(vdd)
let half = v(vdd)[0] / 2
let errors = 0
let ones = 0
set decoded = ""
let n = 1
while n <= 64
  let at_decision = 14n + 10n * n
  let at_bit = 5n + 10n * n
  let decision = v(dout)[at_decision / 10p]
  let sent = v(pattern)[at_bit / 10p]
  let got = decision gt half
  let want = sent gt 0.5
  let errors = errors + (got ne want)
  let ones = ones + got
  set decoded = "$decoded$&got"
  let n = n + 1
end
echo "decoded bits: $decoded"
echo "ones = $&ones"
echo "bit_errors = $&errors"
.endc
.end
