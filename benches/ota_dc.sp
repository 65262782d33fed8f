ota_dc: transconductance, output resistance, zero-input current and headroom of the OTA with its bias

* SUPPLIES
Vdd vdd 0 {vdd}
Vota vdd vdd_ota 0
Xbias vdd 0 vbn vpc vcn vdac bias

* INPUTS AT THE COMMON MODE
Vrep rep 0 1.2
Ep inp_src rep vd_node 0 0.5
Em inm_src rep vd_node 0 -0.5
Vd vd_node 0 0
Rp inp_src inp 100
Rm inm_src inm 100
Cp inp 0 100f
Cm inm 0 2p

* OTA WITH O HELD AT 1.2 V
Xota vdd_ota 0 inp inm o vbn vpc vcn ota
Vo o 0 dc 1.2 ac 1

.control
op
let izero = -i(Vo)
let idd = i(Vota)
let vds1 = @m.xota.xm1.msky130_fd_pr__nfet_01v8[vds]
let sat1 = @m.xota.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vds2 = @m.xota.xm2.msky130_fd_pr__nfet_01v8[vds]
let sat2 = @m.xota.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vds4 = @m.xota.xm4.msky130_fd_pr__nfet_01v8[vds]
let sat4 = @m.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let vds5 = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds])
let sat5 = abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds8 = abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vds])
let sat8 = abs(@m.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds6 = abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds])
let sat6 = abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds10 = @m.xota.xm10.msky130_fd_pr__nfet_01v8[vds]
let sat10 = @m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let itail = @m.xota.xm10.msky130_fd_pr__nfet_01v8[id]
let margin_pair = vds1 - sat1
if vds2 - sat2 < margin_pair
  let margin_pair = vds2 - sat2
end
let margin_mi = vds4 - sat4
let margin_mirror = vds5 - sat5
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
echo "margin_out_n_v = $&margin_out_n"
echo "margin_out_p_v = $&margin_out_p"
echo "margin_tail_v = $&margin_tail"

* transconductance over the output swing
dc Vd -1m 1m 1m Vo 1.05 1.35 0.15
let iout = -i(Vo)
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
.endc
.end
