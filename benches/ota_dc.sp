ota_dc: transconductance, output resistance, zero-input current, headroom and settling of the OTA with its bias

* SUPPLIES
Vdd vdd 0 {vdd}
Vota vdd vdd_ota 0
Xbias vdd 0 vbn vpc vcn vdac bias

* INPUTS AT THE COMMON MODE
Vrep rep 0 1.2
Ep inp_step rep vd_node 0 0.5
Vstep inp_src inp_step dc 0 pwl(0 0 1n 0 1.05n {step})
Em inm_src rep vd_node 0 -0.5
Vd vd_node 0 0
Rp inp_src inp 100
Rm inm_src inm 100
Cp inp 0 100f
Cm inm 0 2p

* OTA WITH O HELD AT 1.2 V
* The transients step INP alone, as the detector does in the slice, and then kick O as the window switches do.
Xota vdd_ota 0 inp inm o vbn vpc vcn ota
Vo o 0 dc 1.2 ac 1 pwl(0 1.2 1n 1.2 1.02n {1.2+kick} 4n {1.2+kick} 4.02n 1.2 7n 1.2 7.02n {1.2-kick} 10n {1.2-kick} 10.02n 1.2)
.param step=1m kick=0

.control
op
let izero = i(Vo)
let idd = i(Vota)
let vds1 = @m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]
let sat1 = @m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vds2 = @m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]
let sat2 = @m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vds4 = @m.xota.xm4.msky130_fd_pr__nfet_01v8[vds]
let sat4 = @m.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let vds5 = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds])
let sat5 = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds7 = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds])
let sat7 = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds8 = abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vds])
let sat8 = abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds6 = abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds])
let sat6 = abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds10 = @m.xota.xm10.msky130_fd_pr__nfet_01v8[vds]
let sat10 = @m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let itail = @m.xota.xm10.msky130_fd_pr__nfet_01v8[id]
let margin_pair = vds1 - sat1
if vds2 - sat2 lt margin_pair
  let margin_pair = vds2 - sat2
end
let margin_mi = vds4 - sat4
let margin_mirror = vds5 - sat5
let margin_in_p = vds7 - sat7
let margin_out_n = @m.xota.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margin_out_p = vds8 - sat8
let margin_tail = vds10 - sat10
let izero_ua = izero * 1e6
let idd_ua = idd * 1e6
let itail_ua = itail * 1e6
echo "izero_ua = $&izero_ua"
echo "ota_idd_ua = $&idd_ua"
echo "itail_ua = $&itail_ua"
echo "v_tail = $&v(xota.tail)"
echo "v_pair_drain = $&v(xota.d1)"
echo "v_mi = $&v(xota.mi)"
echo "v_cn = $&v(vcn)"
echo "v_pc = $&v(vpc)"
echo "margin_pair_v = $&margin_pair"
echo "margin_mi_v = $&margin_mi"
echo "margin_mirror_v = $&margin_mirror"
echo "margin_in_p_v = $&margin_in_p"
echo "margin_out_n_v = $&margin_out_n"
echo "margin_out_p_v = $&margin_out_p"
echo "margin_tail_v = $&margin_tail"

* transconductance over the output swing
dc Vd -1m 1m 1m Vo 1.05 1.35 0.15
let iout = i(Vo)
let gm_lo = (iout[2] - iout[0]) / 2m
let gm_mid = (iout[5] - iout[3]) / 2m
let gm_hi = (iout[8] - iout[6]) / 2m
let gm_ms = gm_mid * 1e3
let gm_lo_ms = gm_lo * 1e3
let gm_hi_ms = gm_hi * 1e3
echo "gm_ms = $&gm_ms"
echo "gm_at_1v05_ms = $&gm_lo_ms"
echo "gm_at_1v35_ms = $&gm_hi_ms"
set gm_value = "$&gm_mid"
set gm_low = "$&gm_lo"
set gm_high = "$&gm_hi"

* gain at the ends of the swing, from the DC slope of the output current
dc Vo 1.04 1.36 0.02
let iswing = i(Vo)
let gain_lo = $gm_low / ((iswing[0] - iswing[2]) / 0.04)
let gain_hi = $gm_high / ((iswing[14] - iswing[16]) / 0.04)
echo "gain_at_1v05 = $&gain_lo"
echo "gain_at_1v35 = $&gain_hi"

* zero-input current at the kicked levels of o
dc Vo 1.1 1.3 0.2
let ikick = i(Vo)
let ilow = ikick[0]
let ihigh = ikick[1]
set i_low = "$&ilow"
set i_high = "$&ihigh"

* output conductance and capacitance, O driven by Vo alone
ac lin 1 1k 1k
let gout = real(-i(Vo))
let gain = $gm_value / gout
let rout_mohm = 1e-6 / gout
echo "rout_mohm = $&rout_mohm"
echo "gain = $&gain"
ac lin 1 10meg 10meg
let o_cap_ff = imag(-i(Vo)) / (2 * pi * 10e6) * 1e15
echo "o_cap_ff = $&o_cap_ff"

* charge in the first ns after a 1 mV step on INP, against gm times the input's own integral
tran 1p 13n 0 2p
let iout = i(Vo)
let vin = v(inp) - v(inm)
meas tran i_before find iout at=0.99n
meas tran v_before find vin at=0.99n
meas tran i_after find iout at=9.9n
meas tran v_after find vin at=9.9n
meas tran q_first integ iout from=1n to=2n
meas tran v_first integ vin from=1n to=2n
let gm_step = (i_after - i_before) / (v_after - v_before)
let step_charge_pct = 100 * (q_first - i_before * 1n) / (gm_step * (v_first - v_before * 1n))
echo "step_charge_pct = $&step_charge_pct"

* half-value and 10% settling times of the output current, from the start of the step
let half_level = i_before + 0.5 * (i_after - i_before)
meas tran t_half when iout=$&half_level cross=1 from=1n
let step_half_ps = (t_half - 1n) * 1e12
let outside = (abs(iout - i_after) gt 0.1 * abs(i_after - i_before)) * (time gt 1n) * (time lt 9.9n)
let step_settle_ps = (vecmax(outside * time) - 1n) * 1e12
echo "step_half_ps = $&step_half_ps"
echo "step_settle_ps = $&step_settle_ps"

* recovery after o is kicked by 100 mV either way with 20 ps edges, from the end of each edge
alterparam step=0
alterparam kick=0.1
reset
tran 1p 13n 0 2p
let iout = i(Vo)
let late_up = (abs(iout - $i_high) gt 0.05e-6) * (time gt 1n) * (time lt 3.9n)
let late_down = (abs(iout - $i_low) gt 0.05e-6) * (time gt 7n) * (time lt 9.9n)
let recover_up_ps = (vecmax(late_up * time) - 1.02n) * 1e12
let recover_down_ps = (vecmax(late_down * time) - 7.02n) * 1e12
echo "recover_up_ps = $&recover_up_ps"
echo "recover_down_ps = $&recover_down_ps"
.endc
.end
