comparator_delay: decision time and kickback for 1.5 mV on the integrating capacitors

* SUPPLIES AND CLOCKS
* Strobes at 12.2, 22.2 and 32.2 ns; the integrators are set during RST of the frame before.
vdd vdd 0 {vdd}
vst st_src 0 pulse(0 {vdd} 12.175n 50p 50p 2.95n 10n)
vrs rst_src 0 pulse(0 {vdd} 5.475n 50p 50p 3.95n 10n)
xbst st_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbrs rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xirs rst 0 0 vdd vdd rst_b sky130_fd_sc_hd__inv_2

* INPUT LEVELS
* -1.5 mV for the first strobe, +1.5 mV for the second, -1.5 mV for the third
vp lev_p 0 pwl(0 1.19925 16n 1.19925 16.1n 1.20075 26n 1.20075 26.1n 1.19925)
vm lev_m 0 pwl(0 1.20075 16n 1.20075 16.1n 1.19925 26n 1.19925 26.1n 1.20075)

* INTEGRATORS
* Each 200 fF node is set through a reset TG like the slice's and floats from the end of RST.
xcp int_l 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=2 m=2
xcm int_e 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=2 m=2
xnp int_l rst lev_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xpp int_l rst_b lev_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 mult=1 m=1
xnm int_e rst lev_m 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xpm int_e rst_b lev_m vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 mult=1 m=1

* COMPARATOR AND ITS LOAD
xdut vdd 0 strobe int_l int_e dout comparator
cload dout 0 10f
xff clk0 dout 0 0 vdd vdd ff_q sky130_fd_sc_hd__dfxtp_1
vclk clk0 0 0

.control
save vdd strobe dout int_l int_e
tran 5p 36n
let half = mean(v(vdd)) / 2
let diff = v(int_l) - v(int_e)

* DECISIONS
meas tran t_st2 when v(strobe)=half rise=2
meas tran t_up when v(dout)=half rise=1 from=22n
meas tran t_st3 when v(strobe)=half rise=3
meas tran t_dn when v(dout)=half fall=1 from=32n
let delay_pos = (t_up - t_st2) / 1n
let delay_neg = (t_dn - t_st3) / 1n
echo "delay_pos_ns = $&delay_pos"
echo "delay_neg_ns = $&delay_neg"

* SIGN OF EACH DECISION
meas tran out1 find v(dout) at=15n
meas tran out2 find v(dout) at=25n
meas tran out3 find v(dout) at=35n
let sign_ok = (out1 lt half) * (out2 gt half) * (out3 lt half)
echo "sign_ok = $&sign_ok"

* KICKBACK
meas tran d2 find diff at=22.1n
meas tran d2max max diff from=22.1n to=25.4n
meas tran d2min min diff from=22.1n to=25.4n
meas tran d3 find diff at=32.1n
meas tran d3max max diff from=32.1n to=35.4n
meas tran d3min min diff from=32.1n to=35.4n
let kick = max(max(d2max - d2, d2 - d2min), max(d3max - d3, d3 - d3min)) / 1m
let input_pos = d2 / 1m
echo "input_pos_mv = $&input_pos"
echo "kick_mv = $&kick"
.endc
.end
