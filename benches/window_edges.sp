window_edges: transconductor output and integrators at the window edges, frame 1, zero level
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

.param code=32 strobe_en=0

* Normal mode at zero level. An edge is timed where its PMOS gate crosses half
* supply. O is read against VRST at the instant each window gate falls through
* half supply, which is where the window switch starts to take charge from O.
.save v(vdd) v(vrst) v(xslice.xcore.o) v(xslice.inte) v(xslice.intl)
+ v(xslice.xcore.xsw.p_e) v(xslice.xcore.xsw.p_l) v(xslice.xcore.xsw.p_d)
+ v(xslice.xdac.me) v(xslice.xdac.ml)

.control
tran 5p 17n 0 20p
let half = v(vdd)[0] / 2

* EDGE TIMES
meas tran early_open when v(xslice.xcore.xsw.p_e)=$&half fall=1 from=13.9n
meas tran early_close when v(xslice.xcore.xsw.p_e)=$&half rise=1 from=13.9n
meas tran late_open when v(xslice.xcore.xsw.p_l)=$&half fall=1 from=13.9n
meas tran late_close when v(xslice.xcore.xsw.p_l)=$&half rise=1 from=13.9n
meas tran dump_off_early when v(xslice.xcore.xsw.p_d)=$&half rise=1 from=13.9n
meas tran dump_on_gap when v(xslice.xcore.xsw.p_d)=$&half fall=1 from=14.6n
meas tran dump_off_late when v(xslice.xcore.xsw.p_d)=$&half rise=1 from=$&dump_on_gap

* O AGAINST VRST AT EACH OPENING
meas tran o_early find v(xslice.xcore.o) at=early_open
meas tran r_early find v(vrst) at=early_open
meas tran o_late find v(xslice.xcore.o) at=late_open
meas tran r_late find v(vrst) at=late_open
let o_open_early_mv = (o_early - r_early) * 1e3
let o_open_late_mv = (o_late - r_late) * 1e3
let o_open_difference_mv = o_open_late_mv - o_open_early_mv
echo "o_open_early_mv = $&o_open_early_mv"
echo "o_open_late_mv = $&o_open_late_mv"
echo "o_open_difference_mv = $&o_open_difference_mv"

* VRST AT EACH OPENING, AGAINST ITS LEVEL BEFORE THE RESET RELEASE
meas tran r_quiet find v(vrst) at=13.3n
let vrst_open_early_mv = (r_early - r_quiet) * 1e3
let vrst_open_late_mv = (r_late - r_quiet) * 1e3
echo "vrst_open_early_mv = $&vrst_open_early_mv"
echo "vrst_open_late_mv = $&vrst_open_late_mv"

* WINDOW LENGTHS AND DUMP TIMING
let early_window_ps = (early_close - early_open) * 1e12
let late_window_ps = (late_close - late_open) * 1e12
let window_difference_ps = late_window_ps - early_window_ps
let gap_ps = (late_open - early_close) * 1e12
let dump_on_after_close_ps = (dump_on_gap - early_close) * 1e12
let overlap_early_ps = (dump_off_early - early_open) * 1e12
let overlap_late_ps = (dump_off_late - late_open) * 1e12
echo "early_window_ps = $&early_window_ps"
echo "late_window_ps = $&late_window_ps"
echo "window_difference_ps = $&window_difference_ps"
echo "gap_ps = $&gap_ps"
echo "dump_on_after_close_ps = $&dump_on_after_close_ps"
echo "overlap_early_ps = $&overlap_early_ps"
echo "overlap_late_ps = $&overlap_late_ps"

* INTEGRATOR STEPS ACROSS EACH EDGE
* Read 100 ps before and 150 ps after the gate crossing, so each step carries
* about 1 mV of trim DAC drift as well.
let t1 = early_open - 100p
let t2 = early_open + 150p
meas tran e_before_open find v(xslice.inte) at=t1
meas tran e_after_open find v(xslice.inte) at=t2
let t1 = early_close - 100p
let t2 = early_close + 150p
meas tran e_before_close find v(xslice.inte) at=t1
meas tran e_after_close find v(xslice.inte) at=t2
let t1 = late_open - 100p
let t2 = late_open + 150p
meas tran l_before_open find v(xslice.intl) at=t1
meas tran l_after_open find v(xslice.intl) at=t2
let t1 = late_close - 100p
let t2 = late_close + 150p
meas tran l_before_close find v(xslice.intl) at=t1
meas tran l_after_close find v(xslice.intl) at=t2
let inte_open_step_mv = (e_after_open - e_before_open) * 1e3
let intl_open_step_mv = (l_after_open - l_before_open) * 1e3
let inte_close_step_mv = (e_after_close - e_before_close) * 1e3
let intl_close_step_mv = (l_after_close - l_before_close) * 1e3
echo "inte_open_step_mv = $&inte_open_step_mv"
echo "intl_open_step_mv = $&intl_open_step_mv"
echo "inte_close_step_mv = $&inte_close_step_mv"
echo "intl_close_step_mv = $&intl_close_step_mv"

* TRIM DAC OUTPUT NODES AT THE READ-OUT
* Each DAC output follows its integrator through a pass switch. The late one
* has had 0.25 ns since its integrator's closing step, the early one over 1 ns,
* so the difference of the two lags shows what the late step left behind. Each
* lag also holds the DC drop of its side's DAC current across the pass switch.
meas tran e_read find v(xslice.inte) at=16.75n
meas tran l_read find v(xslice.intl) at=16.75n
meas tran me_read find v(xslice.xdac.me) at=16.75n
meas tran ml_read find v(xslice.xdac.ml) at=16.75n
let dac_lag_early_mv = (e_read - me_read) * 1e3
let dac_lag_late_mv = (l_read - ml_read) * 1e3
echo "dac_lag_early_mv = $&dac_lag_early_mv"
echo "dac_lag_late_mv = $&dac_lag_late_mv"
.endc
.end
