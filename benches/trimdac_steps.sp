trimdac_steps: differential sink current of the trim DAC at the codes around its major transitions

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xbias vdd 0 vbn vpc vcn vdac bias

* DAC WITH ITS NODES HELD AT 1.2 V
Vrst rst 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vinte inte 0 1.2
Vintl intl 0 1.2
Vvrst vrst 0 1.2
Xdac vdd 0 rst t0 t1 t2 t3 t4 t5 inte intl vrst vdac trimdac

.control
op
let vhigh = v(vdd)
set high = "$&vhigh"

* code 0
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Vt4 dc = 0
alter Vt5 dc = 0
op
let d = i(Vinte) - i(Vintl)
set d0 = "$&d"

* code 15
alter Vt0 dc = $high
alter Vt1 dc = $high
alter Vt2 dc = $high
alter Vt3 dc = $high
alter Vt4 dc = 0
alter Vt5 dc = 0
op
let d = i(Vinte) - i(Vintl)
set d15 = "$&d"

* code 16
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Vt4 dc = $high
alter Vt5 dc = 0
op
let d = i(Vinte) - i(Vintl)
set d16 = "$&d"

* code 31
alter Vt0 dc = $high
alter Vt1 dc = $high
alter Vt2 dc = $high
alter Vt3 dc = $high
alter Vt4 dc = $high
alter Vt5 dc = 0
op
let d = i(Vinte) - i(Vintl)
set d31 = "$&d"

* code 32
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Vt4 dc = 0
alter Vt5 dc = $high
op
let d = i(Vinte) - i(Vintl)
set d32 = "$&d"

* code 47
alter Vt0 dc = $high
alter Vt1 dc = $high
alter Vt2 dc = $high
alter Vt3 dc = $high
alter Vt4 dc = 0
alter Vt5 dc = $high
op
let d = i(Vinte) - i(Vintl)
set d47 = "$&d"

* code 48
alter Vt0 dc = 0
alter Vt1 dc = 0
alter Vt2 dc = 0
alter Vt3 dc = 0
alter Vt4 dc = $high
alter Vt5 dc = $high
op
let d = i(Vinte) - i(Vintl)
set d48 = "$&d"

* code 63
alter Vt0 dc = $high
alter Vt1 dc = $high
alter Vt2 dc = $high
alter Vt3 dc = $high
alter Vt4 dc = $high
alter Vt5 dc = $high
op
let d = i(Vinte) - i(Vintl)
set d63 = "$&d"

let lsb = ($d63 - $d0) / 63
let lsb_na = lsb * 1e9
let iu_na = lsb_na / 2
let step_15_16 = ($d16 - $d15) / lsb
let step_31_32 = ($d32 - $d31) / lsb
let step_47_48 = ($d48 - $d47) / lsb
let idiff63_na = $d63 * 1e9
echo "lsb_na = $&lsb_na"
echo "iu_na = $&iu_na"
echo "step_15_16 = $&step_15_16"
echo "step_31_32 = $&step_31_32"
echo "step_47_48 = $&step_47_48"
echo "idiff63_na = $&idiff63_na"
.endc
.end
