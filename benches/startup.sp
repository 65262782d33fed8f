startup: bias start-up after a 1 us supply ramp, tail and code-63 DAC current against their live operating point, VRST ramped with the supply and 1 us after it

* ACCURACY
* The code-63 current is read as a 0.2 mV drop on 100 ohm at 1.2 V. The default
* reltol leaves a drift of several percent in it for microseconds after a late
* VRST, which reads as slow settling, so this bench tightens it.
.options reltol=1e-6

* SUPPLY RAMP
* The ramp's length also sits on a spare node, where the control block reads it.
.param ramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vramp ramp_length 0 {ramp}
Xbias vdd 0 vbn vpc vcn vdac bias

* OTA AT THE COMMON MODE
Vrep rep 0 1.2
Rp rep inp 100
Rm rep inm 100
Vo ohold 0 1.2
Ro ohold o 100
Vtail ota_vss 0 0
Xota vdd ota_vss inp inm o vbn vpc vcn ota

* TRIM DAC AT CODE 63
Rcode vdd code 1k
Rrst rst 0 1k
Vint int 0 1.2
Vintl int intl_probe 0
Rintl intl_probe intl 100
Vinte int inte_probe 0
Rinte inte_probe inte 100

* VRST RAMP
* The steering gates swing to VRST, so the code-63 current needs VRST as well
* as the bias. VRST first follows the supply ramp, then lags it by vrst_delay.
.param vrst_delay=0
Vrst vrst_src 0 dc 1.2 pwl(0 0 {ramp} 1.2) td={vrst_delay}
Rvrst vrst_src vrst 200
Xdac vdd 0 rst code code code code code code inte intl vrst vdac trimdac

.nodeset v(vbn)=0.45 v(vdac)=0.65 v(xbias.x)=0.6 v(xbias.vbp)=1.1 v(xbias.z)=1.1
.save v(ramp_length) i(Vtail) i(Vintl) @m.xbias.xm18.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm19.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xm20.msky130_fd_pr__nfet_01v8[id] @m.xbias.xm3.msky130_fd_pr__nfet_01v8[id]

.control
* live operating point at the full supply
op
let tail_op = i(Vtail)
let dac_op = i(Vintl)
set tail_op = "$&tail_op"
set dac_op = "$&dac_op"
let tail_op_ua = tail_op * 1e6
let dac_op_ua = dac_op * 1e6
echo "tail_op_ua = $&tail_op_ua"
echo "dac63_op_ua = $&dac_op_ua"

let ramp_end = v(ramp_length)
let stop = ramp_end + 9u
set ramp_end = "$&ramp_end"
set stop = "$&stop"

* VRST WITH THE SUPPLY, THEN 1 US LATE
* Each tran opens its own plot, so results cross runs as variables.
foreach delay 0 1u
  alterparam vrst_delay = $delay
  reset
  tran 2n $stop
  let n = length(time)
  let k = vector(n)
  let tail_out = abs(i(Vtail) / $tail_op - 1) gt 0.05
  let dac_out = abs(i(Vintl) / $dac_op - 1) gt 0.05
  let last = vecmax(tail_out * k)
  if vecmax(dac_out * k) gt last
    let last = vecmax(dac_out * k)
  end
  * a current still outside its band at the last point never settled
  let settle = (time[last] - $ramp_end) * 1e6
  let startup = @m.xbias.xm18.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm19.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xm20.msky130_fd_pr__nfet_01v8[id]
  let startup_end = abs(startup[n - 1]) * 1e6
  if $delay eq 0
    let loop_end = @m.xbias.xm3.msky130_fd_pr__nfet_01v8[id][n - 1] * 1e6
    let tail_end = i(Vtail)[n - 1] * 1e6
    let dac_end = i(Vintl)[n - 1] * 1e6
    echo "tail_10us_ua = $&tail_end"
    echo "dac63_10us_ua = $&dac_end"
    echo "loop_ua = $&loop_end"
    set settle_follow = "$&settle"
    set startup_follow = "$&startup_end"
  else
    set settle_delayed = "$&settle"
    set startup_delayed = "$&startup_end"
  end
end

let settle_follow_us = $settle_follow
let settle_delayed_us = $settle_delayed
let settle_us = max(settle_follow_us, settle_delayed_us)
let startup_ua = max($startup_follow, $startup_delayed)
echo "startup_ua = $&startup_ua"
echo "settle_follow_us = $&settle_follow_us"
echo "settle_delayed_us = $&settle_delayed_us"
echo "settle_us = $&settle_us"
.endc
.end
