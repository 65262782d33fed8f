decision: DOUT after the late window closes, 1 mV pulse in either window
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param pulses=1 code=32

* PRBS7 from all ones gives bit 0 up to frame 5, bit 1 in frame 6 and bit 0 in
* frame 7, so DOUT rises after the late window of frame 6 and falls after that of frame 7.
.tran 5p 82n 0 10p
.save v(dout) v(win_l) v(vdd)

.control
run
let half = v(vdd)[0] / 2
meas tran late_rise when v(dout)=$&half rise=1 from=66n
meas tran late_close_6 when v(win_l)=$&half fall=1 from=65n
meas tran early_fall when v(dout)=$&half fall=1 from=76n
meas tran late_close_7 when v(win_l)=$&half fall=1 from=75n
let delay_bit1_ns = (late_rise - late_close_6) * 1e9
let delay_bit0_ns = (early_fall - late_close_7) * 1e9
let delay_ns = delay_bit1_ns
if delay_bit0_ns gt delay_ns
  let delay_ns = delay_bit0_ns
end
echo "delay_bit1_ns = $&delay_bit1_ns"
echo "delay_bit0_ns = $&delay_bit0_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
