cosim: counter RTL in Icarus on the slice's DOUT in test mode, 8 strobes and the serial read-out
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param test_en=1 code=32 vtest_pattern=100m
.param reset_release=69n sclk_start=146n sclk_period=2n

* COUNTER PINS
* RST_N starts high and falls at 0.5 ns, because the RTL resets only on an
* RST_N edge and Icarus sees none when the pin is low from time zero. It is
* released in frame 6, so the WIN_E rises of frames 7 to 14 count the
* decisions of frames 6 to 13. Those hold pattern bits 1 0 0 0 0 0 1 1, and
* frames 7 to 11 (0) and 13 (1) are settled on VTEST.
Vlong long_count 0 0
Vrst_n rst_n 0 PWL(0 {vdd} 0.5n {vdd} {0.5n+edge} 0 {reset_release} 0 {reset_release+edge} {vdd})
Vsclk sclk 0 PULSE(0 {vdd} {sclk_start-edge/2} {edge} {edge} {sclk_period/2-edge} {sclk_period})

* COUNTER RTL
* Bridges and d_cosim default to 1 ns of delay, so each is given a few ps.
acount_in [win_e dout long_count sclk rst_n] [win_e_d dout_d long_d sclk_d rst_n_d] counter_in
.model counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acounter [win_e_d dout_d long_d sclk_d rst_n_d] [sdo_d done_d] counter
.model counter d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/cosim/whaslice_counter.vvp"]
acount_out [sdo_d done_d] [sdo done] counter_out
.model counter_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* DONE rises at 144 ns. SDO is read 1 ns before the first SCLK rise and
* 1 ns after each rise.
.tran 10p 162n 0 20p
.save v(dout) v(win_e) v(sdo) v(done) v(vdd)

.control
run
let half = v(vdd)[0] / 2

* DECISIONS AT THE COUNTED WIN_E RISES
meas tran dout_1 find v(dout) when v(win_e)=$&half rise=8
meas tran dout_2 find v(dout) when v(win_e)=$&half rise=9
meas tran dout_3 find v(dout) when v(win_e)=$&half rise=10
meas tran dout_4 find v(dout) when v(win_e)=$&half rise=11
meas tran dout_5 find v(dout) when v(win_e)=$&half rise=12
meas tran dout_6 find v(dout) when v(win_e)=$&half rise=13
meas tran dout_7 find v(dout) when v(win_e)=$&half rise=14
meas tran dout_8 find v(dout) when v(win_e)=$&half rise=15

* DONE AFTER THE EIGHTH STROBE ONLY
meas tran done_after_7 find v(done) when v(win_e)=$&half fall=14
meas tran done_after_8 find v(done) at=145n

* SERIAL READ-OUT, MSB FIRST
meas tran sdo_8 find v(sdo) at=145n
meas tran sdo_7 find v(sdo) at=147n
meas tran sdo_6 find v(sdo) at=149n
meas tran sdo_5 find v(sdo) at=151n
meas tran sdo_4 find v(sdo) at=153n
meas tran sdo_3 find v(sdo) at=155n
meas tran sdo_2 find v(sdo) at=157n
meas tran sdo_1 find v(sdo) at=159n
meas tran sdo_0 find v(sdo) at=161n

* LOGIC LEVELS
* A read between 20% and 80% of the supply is no bit. Each count below is
* defined once from its reads, so a failed or indeterminate read leaves it
* undefined and fails the run instead of printing a zero.
let low = 0.4 * half
let high = 1.6 * half
let unread = 0
foreach name dout_1 dout_2 dout_3 dout_4 dout_5 dout_6 dout_7 dout_8 done_after_7 done_after_8 sdo_8 sdo_7 sdo_6 sdo_5 sdo_4 sdo_3 sdo_2 sdo_1 sdo_0
  let unread = unread + (($name gt low) and ($name lt high))
end

* COUNTS
if unread eq 0
  let dout_first = (dout_1 gt half) + (dout_2 gt half) + (dout_3 gt half) + (dout_4 gt half)
  let dout_last = (dout_5 gt half) + (dout_6 gt half) + (dout_7 gt half) + (dout_8 gt half)
  let count_dout = dout_first + dout_last
  let read_high = 256 * (sdo_8 gt half) + 128 * (sdo_7 gt half) + 64 * (sdo_6 gt half)
  let read_middle = 32 * (sdo_5 gt half) + 16 * (sdo_4 gt half) + 8 * (sdo_3 gt half)
  let read_low = 4 * (sdo_2 gt half) + 2 * (sdo_1 gt half) + (sdo_0 gt half)
  let count_read = read_high + read_middle + read_low
  let count_mismatch = abs(count_read - count_dout)
  let done_seen = (done_after_7 lt half) and (done_after_8 gt half)
else
  echo "SDO, DONE or DOUT at no logic level in $&unread reads"
end
echo "count_read = $&count_read"
echo "count_dout = $&count_dout"
echo "count_mismatch = $&count_mismatch"
echo "done = $&done_seen"
.endc
.end
