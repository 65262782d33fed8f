switch_ron: on-resistance of every window, dump, reset and mux TG at 1.2 V

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vrst vrst 0 1.2
vref ref 0 1.2

* EARLY TG
x1 vdd 0 hi 0 0 o1 ref ref vrst winsw
i1 0 o1 1u

* LATE TG
x2 vdd 0 0 hi 0 o2 ref ref vrst winsw
i2 0 o2 1u

* DUMP TG
x3 vdd 0 0 0 0 o3 ref ref vrst winsw
i3 0 o3 1u

* RESET TGS
* Both integrator nodes float on their capacitors and take the test current.
x4 vdd 0 0 0 hi o4 inte4 intl4 vrst winsw
xc4e inte4 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=2 m=2
xc4l intl4 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=2 m=2
i4e 0 inte4 1u
i4l 0 intl4 1u

* MUX, DETECTOR PATH
x5 vdd 0 0 0 0 ref ref ref inp5 testmux
i5 0 inp5 1u

* MUX, TEST PATH
* RST high arms the select and WIN_E high holds the test path on.
x6 vdd 0 hi hi hi ref ref ref inp6 testmux
i6 0 inp6 1u

* MUX, REPLICA PATH
* With RST and WIN_E low the select latch holds, so the operating point is steered to the replica state.
x7 vdd 0 hi 0 0 ref ref ref inp7 testmux
.nodeset v(x7.armed)=0 v(x7.armed_b)={vdd}
i7 0 inp7 1u

.control
op
let ron_early = (v(o1) - v(ref)) / 1u
let ron_late = (v(o2) - v(ref)) / 1u
let ron_dump = (v(o3) - v(vrst)) / 1u
let ron_rst_e = (v(inte4) - v(vrst)) / 1u
let ron_rst_l = (v(intl4) - v(vrst)) / 1u
let ron_vdet = (v(inp5) - v(ref)) / 1u
let ron_vtest = (v(inp6) - v(ref)) / 1u
let ron_vrep = (v(inp7) - v(ref)) / 1u
let replica_selected = v(x7.p_t) / v(vdd) - v(x7.p_r) / v(vdd)
echo "ron_early_ohm = $&ron_early"
echo "ron_late_ohm = $&ron_late"
echo "ron_dump_ohm = $&ron_dump"
echo "ron_rst_e_ohm = $&ron_rst_e"
echo "ron_rst_l_ohm = $&ron_rst_l"
echo "ron_vdet_ohm = $&ron_vdet"
echo "ron_vtest_ohm = $&ron_vtest"
echo "ron_vrep_ohm = $&ron_vrep"
echo "replica_selected = $&replica_selected"

* LARGEST WINDOW, DUMP OR RESET SWITCH
let ron_max = ron_early
foreach other ron_late ron_dump ron_rst_e ron_rst_l
  if $other gt ron_max
    let ron_max = $other
  end
end
echo "ron_max_ohm = $&ron_max"
.endc
.end
