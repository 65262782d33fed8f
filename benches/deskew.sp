deskew: buffer delay of each frame clock channel with the slice's pin loads
.include $ROOT/spice/whaslice.spice
.include $ROOT/benches/tester.inc

* Each figure is the delay from the ideal edge to the buffered pin edge, the
* lead that tester.inc gives that channel. The leads are set to zero here, so
* every channel lags its frame time by about the same and the edges keep
* their order.
.param win_e_rise=0 win_e_fall=0 win_l_rise=0 win_l_fall=0
.param strobe_rise=0 strobe_fall=0 rst_rise=0 rst_fall=0
.tran 5p 20n 0 5p
.save v(win_e) v(win_l) v(strobe) v(rst) v(vdd)

.control
run
let half = v(vdd)[0] / 2
meas tran t_win_e_rise when v(win_e)=$&half rise=1 from=13n
meas tran t_win_e_fall when v(win_e)=$&half fall=1 from=13n
meas tran t_win_l_rise when v(win_l)=$&half rise=1 from=13n
meas tran t_win_l_fall when v(win_l)=$&half fall=1 from=13n
meas tran t_strobe_rise when v(strobe)=$&half rise=1 from=13n
meas tran t_strobe_fall when v(strobe)=$&half fall=1 from=13n
meas tran t_rst_fall when v(rst)=$&half fall=1 from=13n
meas tran t_rst_rise when v(rst)=$&half rise=1 from=13n
let win_e_rise_ps = (t_win_e_rise - 14.0n) * 1e12
let win_e_fall_ps = (t_win_e_fall - 15.0n) * 1e12
let win_l_rise_ps = (t_win_l_rise - 15.1n) * 1e12
let win_l_fall_ps = (t_win_l_fall - 16.1n) * 1e12
let strobe_rise_ps = (t_strobe_rise - 16.2n) * 1e12
let strobe_fall_ps = (t_strobe_fall - 19.2n) * 1e12
let rst_fall_ps = (t_rst_fall - 13.5n) * 1e12
let rst_rise_ps = (t_rst_rise - 19.5n) * 1e12
echo "win_e_rise_ps = $&win_e_rise_ps"
echo "win_e_fall_ps = $&win_e_fall_ps"
echo "win_l_rise_ps = $&win_l_rise_ps"
echo "win_l_fall_ps = $&win_l_fall_ps"
echo "strobe_rise_ps = $&strobe_rise_ps"
echo "strobe_fall_ps = $&strobe_fall_ps"
echo "rst_fall_ps = $&rst_fall_ps"
echo "rst_rise_ps = $&rst_rise_ps"
.endc
.end
