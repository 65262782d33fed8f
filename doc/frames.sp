frames: integrator and decision waveforms over frames 5 to 8 at 1 mV pulses
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param pulses=1 code=32

.tran 10p 86n 0 20p
.save v(xslice.inte) v(xslice.intl) v(dout) v(vdet) v(win_e) v(win_l) v(strobe)

.control
run
linearize v(xslice.inte) v(xslice.intl) v(dout) v(vdet) v(win_e) v(win_l) v(strobe)
wrdata frames.txt v(xslice.inte) v(xslice.intl) v(dout) v(vdet) v(win_e) v(win_l) v(strobe)
.endc
.end
