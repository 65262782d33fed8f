testmux_timing: test-mode changeover instants and the detector path settling

* SUPPLIES AND CLOCKS
* Frames start at 10 ns and 20 ns, and the first RST at 5.5 ns sets the select latch.
vdd vdd 0 {vdd}
vwe we_src 0 pulse(0 {vdd} 9.975n 50p 50p 0.95n 10n)
vwl wl_src 0 pulse(0 {vdd} 11.075n 50p 50p 0.95n 10n)
vrs rst_src 0 pulse(0 {vdd} 5.475n 50p 50p 3.95n 10n)
vte te_src 0 {vdd}
vno no_src 0 0
xbwe we_src 0 0 vdd vdd win_e sky130_fd_sc_hd__buf_2
xbwl wl_src 0 0 vdd vdd win_l sky130_fd_sc_hd__buf_2
xbrs rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbte te_src 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_2
xbno no_src 0 0 vdd vdd normal sky130_fd_sc_hd__buf_2

* ANALOG LEVELS
* Tester pin of 1 kohm and 1 pF at 2 mV above the replica level
vlev lev 0 1.2
vtst tst_src 0 1.202
rtst tst_src vtest 1k
ctst vtest 0 1p
vrep vrep 0 1.2
vrst vrst 0 1.2

* MUX IN TEST MODE
xmux vdd 0 test_en win_e rst det1 vtest vrep inp1 testmux
rdet1 lev det1 100
cdet1 det1 0 100f
* Stand-in for the transconductor input device
xg1 vdd inp1 tail 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
vtail tail 0 0.55

* WINDOW SWITCHES ON THE SAME CLOCKS
* The transconductor is a current that flows only in the early window, in one copy of the switches, so INTE there
* ends about 8 mV higher. Whatever of it reaches the late capacitor has crossed the gap on O.
xsw vdd 0 win_e win_l rst o inte intl vrst winsw
xce inte 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=2 m=2
xcl intl 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=2 m=2
co o 0 10f
xsw2 vdd 0 win_e win_l rst o2 inte2 intl2 vrst winsw
xce2 inte2 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=2 m=2
xcl2 intl2 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=2 m=2
co2 o2 0 10f
iota 0 o pwl(0 0 20.55n 0 20.6n 5u 20.95n 5u 21n 0)

* MUX IN NORMAL MODE, DETECTOR STEP
xnor vdd 0 normal win_e rst det2 vtest vrep inp2 testmux
vstep step 0 pwl(0 1.2 16.5n 1.2 16.51n 1.21)
rdet2 step det2 100
cdet2 det2 0 100f
xg2 vdd inp2 tail 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1

.control
save vdd inte inte2 intl intl2 win_e win_l rst inp1 inp2 o vrst xmux.p_t xmux.n_t xmux.p_r xmux.n_r xsw.p_e xsw.n_e xsw.p_l xsw.n_l xsw.p_d xsw.n_d
tran 5p 30n
let half = mean(v(vdd)) / 2

* FRAME REFERENCE
meas tran t_frame when v(win_e)=half rise=2

* CHANGEOVER IN THE GAP
meas tran t_pt_rise when v(xmux.p_t)=half rise=1 from=20n
meas tran t_nt_fall when v(xmux.n_t)=half fall=1 from=20n
meas tran t_pr_fall when v(xmux.p_r)=half fall=1 from=20n
meas tran t_nr_rise when v(xmux.n_r)=half rise=1 from=20n
let t_sel_off = (max(t_pt_rise, t_nt_fall) - t_frame) / 1n
let t_sel_on = (min(t_pr_fall, t_nr_rise) - t_frame) / 1n
let bbm_gap = (min(t_pr_fall, t_nr_rise) - max(t_pt_rise, t_nt_fall)) / 1p
echo "t_sel_off_ns = $&t_sel_off"
echo "t_sel_on_ns = $&t_sel_on"
echo "bbm_gap_ps = $&bbm_gap"

* CHANGEOVER AT THE RISE OF RST
meas tran t_pr_rise when v(xmux.p_r)=half rise=1 from=25n
meas tran t_nr_fall when v(xmux.n_r)=half fall=1 from=25n
meas tran t_pt_fall when v(xmux.p_t)=half fall=1 from=25n
meas tran t_nt_rise when v(xmux.n_t)=half rise=1 from=25n
meas tran t_rst when v(rst)=half rise=1 from=25n
let t_rst_off = (max(t_pr_rise, t_nr_fall) - t_rst) / 1p
let t_rst_on = (min(t_pt_fall, t_nt_rise) - t_rst) / 1p
let bbm_rst = t_rst_on - t_rst_off
echo "t_rst_off_ps = $&t_rst_off"
echo "t_rst_on_ps = $&t_rst_on"
echo "bbm_rst_ps = $&bbm_rst"

* WINDOW SWITCH PHASES
meas tran t_pe_rise when v(xsw.p_e)=half rise=1 from=20n
meas tran t_ne_fall when v(xsw.n_e)=half fall=1 from=20n
meas tran t_pe_fall when v(xsw.p_e)=half fall=1 from=20n
meas tran t_ne_rise when v(xsw.n_e)=half rise=1 from=20n
meas tran t_pd_fall when v(xsw.p_d)=half fall=1 from=21n
meas tran t_nd_rise when v(xsw.n_d)=half rise=1 from=21n
meas tran t_pd_rise when v(xsw.p_d)=half rise=1 from=21n
meas tran t_nd_fall when v(xsw.n_d)=half fall=1 from=21n
meas tran t_pl_fall when v(xsw.p_l)=half fall=1 from=21n
meas tran t_nl_rise when v(xsw.n_l)=half rise=1 from=21n
meas tran t_pl_rise when v(xsw.p_l)=half rise=1 from=22n
meas tran t_nl_fall when v(xsw.n_l)=half fall=1 from=22n
let t_early_on = (min(t_pe_fall, t_ne_rise) - t_frame) / 1n
let t_early_off = (max(t_pe_rise, t_ne_fall) - t_frame) / 1n
let t_dump_on = (min(t_pd_fall, t_nd_rise) - t_frame) / 1n
let t_dump_off = (max(t_pd_rise, t_nd_fall) - t_frame) / 1n
let t_late_on = (min(t_pl_fall, t_nl_rise) - t_frame) / 1n
let t_late_off = (max(t_pl_rise, t_nl_fall) - t_frame) / 1n
echo "t_early_on_ns = $&t_early_on"
echo "t_early_off_ns = $&t_early_off"
echo "t_dump_on_ns = $&t_dump_on"
echo "t_dump_off_ns = $&t_dump_off"
echo "t_late_on_ns = $&t_late_on"
echo "t_late_off_ns = $&t_late_off"

* EARLY CHARGE CARRIED INTO THE LATE WINDOW
let early_step = v(inte) - v(inte2)
let late_step = v(intl) - v(intl2)
meas tran de find early_step at=22.4n
meas tran dl find late_step at=22.4n
let carry = 100 * dl / de
echo "early_to_late_pct = $&carry"

* CHANGEOVER INSIDE THE SWITCH GAP
let sel_margin_early = (min(t_pr_fall, t_nr_rise) - max(t_pe_rise, t_ne_fall)) / 1p
let sel_margin_late = (min(t_pl_fall, t_nl_rise) - min(t_pr_fall, t_nr_rise)) / 1p
echo "sel_after_early_off_ps = $&sel_margin_early"
echo "sel_before_late_on_ps = $&sel_margin_late"

* DETECTOR PATH
meas tran v0 find v(inp2) at=16.4n
meas tran v1 find v(inp2) at=18.4n
let level = v0 + 0.632 * (v1 - v0)
meas tran t63 when v(inp2)=$&level rise=1 from=16.5n
let tau_vdet = (t63 - 16.505n) / 1p
echo "tau_vdet_ps = $&tau_vdet"
.endc
.end
