# ngspice has no periodic noise analysis and its devices are silent in
# transient, so every term here is an estimate: a stationary .noise spectrum
# weighted by the window that the slice applies to it, or a sampled kT/C term.

source [file join [file dirname [info script]] .. tester corner.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable window 1e-9        ;# each integration window
    variable gap 0.1e-9         ;# dump gap between the windows
    variable dac_time 2.7e-9    ;# DAC integrates from the release of RST to the strobe
}

# SPECTRA AND WEIGHTS
proc noise::sinc {x} {
    if {abs($x) < 1e-12} { return 1.0 }
    set arg [expr {acos(-1) * $x}]
    expr {sin($arg) / $arg}
}

# Squared magnitude of the Fourier transform of +1 over the early window and
# -1 over the late one, which start window + gap apart.
proc noise::window_weight {f} {
    variable window
    variable gap
    set shape [expr {$window * [sinc [expr {$f * $window}]]}]
    set lag [expr {sin(acos(-1) * $f * ($window + $gap))}]
    expr {4.0 * $shape * $shape * $lag * $lag}
}

proc noise::box_weight {f length} {
    set shape [expr {$length * [sinc [expr {$f * $length}]]}]
    expr {$shape * $shape}
}

# Trapezoid rule over a one-sided density in units^2/Hz.
proc noise::integrate {spectrum weight} {
    set total 0.0
    foreach {f0 s0} [lrange $spectrum 0 end-2] {f1 s1} [lrange $spectrum 2 end] {
        if {$f1 eq ""} break
        set y0 [expr {$s0 * $s0 * [{*}$weight $f0]}]
        set y1 [expr {$s1 * $s1 * [{*}$weight $f1]}]
        set total [expr {$total + 0.5 * ($y0 + $y1) * ($f1 - $f0)}]
    }
    return $total
}

# Tcl reads nan and inf as doubles, which ngspice can write
proc noise::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Reads ngspice wrdata output of one real vector: lines of "frequency value".
proc noise::read_spectrum {path} {
    if {![file exists $path]} {
        error "noise spectrum $path was not written"
    }
    set in [open $path]
    set pairs {}
    foreach line [split [read $in] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![finite [lindex $line 0]] || ![finite [lindex $line 1]]} {
            close $in
            error "unreadable line in $path: $line"
        }
        lappend pairs {*}$line
    }
    close $in
    if {[llength $pairs] < 20} {
        error "noise spectrum $path holds [expr {[llength $pairs] / 2}] points"
    }
    return $pairs
}

# DECK
# The comparator's tail and input pair, copied from its own subcircuit so that
# their drains can be held: ngspice cannot tie a source to a node inside an
# instance. Continuation lines are joined first.
proc noise::comparator_front {netlist} {
    set in [open $netlist]
    set text [regsub -all {\n\+\s*} [read $in] " "]
    close $in
    if {![regexp -nocase {\n\.subckt\s+comparator\s[^\n]*\n(.*?)\n\.ends} $text -> body]} {
        error "no comparator subcircuit in $netlist"
    }
    set devices {}
    foreach name {XM0 XM1 XM2} {
        if {![regexp -nocase -line "^$name\\s.*$" $body line]} {
            error "no $name in the comparator of $netlist"
        }
        lappend devices $line
    }
    lassign $devices tail first second
    if {![regexp -nocase {^XM0\s+tail\s+clk\s} $tail] || ![regexp -nocase {^XM1\s+xn\s+INP\s+tail\s} $first]
            || ![regexp -nocase {^XM2\s+xp\s+INM\s+tail\s} $second]} {
        error "the comparator's tail and pair in $netlist are not wired as expected"
    }
    return ".subckt comparator_front VSS clk INP INM xn xp\n[join $devices \n]\n.ends"
}

proc noise::deck {header netlist dir} {
    set front [comparator_front $netlist]
    set text [string map [list @HEADER@ [file normalize $header] @NETLIST@ [file normalize $netlist] @CELLS@ [corner::cell_library] @DIR@ $dir @FRONT@ $front] {noise of the transconductor and the trim DAC
.include @HEADER@
.include @NETLIST@
.include @CELLS@

* BIAS, TRANSCONDUCTOR AND DAC AT MID-SCALE
xbias vdd 0 vbn vpc vcn vdac bias
xota vdd 0 inp vrep o vbn vpc vcn ota
xdac vdd 0 rst 0 0 0 0 0 vdd inte intl vrst vdac trimdac
vdd vdd 0 {vdd}
vrst_pin rst 0 0

* SOURCES WITH THEIR IMPEDANCES
vin in 0 dc 1.2 ac 1
rin in inp 100
vrep_src rep_src 0 1.2
rrep rep_src vrep 100
crep vrep 0 2p
vrst_src vrst 0 1.2

* OUTPUT CURRENTS INTO HELD NODES
vo o o_held 0
vo_held o_held 0 1.2
ve inte e_held 0
ve_held e_held 0 1.2
vl intl l_held 0
vl_held l_held 0 1.2
ho ota_current 0 vo 1
he early_current 0 ve 1
hl late_current 0 vl 1

* INTEGRATING CAPACITANCE WITH THE EARLY WINDOW ON
* The core's own transconductor drives O, its inputs held at the replica level.
xcore vdd 0 core_in core_in core_rst vdd 0 0 0 core_e core_l core_out vbn vpc vcn whaslice_core
vcore_in core_in 0 1.2
vcore_rst core_rst 0 1.2
icore_probe 0 core_e dc 0 ac 1
rcore_e core_e core_rst 1g

* COMPARATOR FROM THE STROBE, INPUTS AT 1.2 V ON THEIR CAPACITORS
xcmp vdd 0 strobe cl ce dout comparator
vstrobe strobe_src 0 pulse(0 {vdd} 1n 50p 50p 3n 10n)
xstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vcl cl 0 1.2
vce ce 0 1.2

* COMPARATOR PAIR HALFWAY THROUGH ITS INTEGRATION
* Tail on, inputs at 1.2 V, both drains held where they are when the pair has
* taken half the drop that ends the phase.
@FRONT@
xfront 0 vdd front_p front_m front_n front_p_drain comparator_front
vfront_cm front_cm 0 1.2
vfront_diff front_diff 0 dc 0 ac 1
efront_p front_p front_cm front_diff 0 0.5
efront_m front_m front_cm front_diff 0 -0.5
vfront_n front_n_hold front_n 0
vfront_p front_p_hold front_p_drain 0
vfront_n_dc front_n_hold 0 {vdd - 0.225}
vfront_p_dc front_p_hold 0 {vdd - 0.225}
hfront_n front_n_current 0 vfront_n 1
hfront_p front_p_current 0 vfront_p 1

.control
set wr_singlescale
ac lin 1 1k 1k
let gm = abs(i(vo))
print gm
noise v(ota_current) vin dec 40 1k 200G
setplot noise1
wrdata @DIR@/ota_noise.txt onoise_spectrum
setplot ac1
noise v(late_current, early_current) vin dec 40 1k 200G
setplot noise3
wrdata @DIR@/dac_noise.txt onoise_spectrum
noise v(front_p_current, front_n_current) vfront_diff dec 40 1k 200G
setplot noise5
wrdata @DIR@/comparator_noise.txt onoise_spectrum
setplot ac1
ac lin 1 1k 1k
let comparator_transconductance = abs(v(front_p_current) - v(front_n_current))
print comparator_transconductance
ac lin 1 100meg 100meg
let integrating_capacitance = 1 / (2 * pi * 100e6 * abs(v(core_e)))
print integrating_capacitance
save v(vdd) v(strobe) v(xcmp.clk) v(xcmp.xn) v(xcmp.xp) @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xcmp.xm2.msky130_fd_pr__nfet_01v8[gm]
tran 1p 2n 0 2p
let drop = v(vdd)[0] - 0.45
let half = v(vdd)[0] / 2
meas tran strobe_at when v(xcmp.clk)=$&half rise=1
meas tran integrated_at when v(xcmp.xn)=$&drop fall=1
let integration_time = integrated_at - strobe_at
let pair_gm = @m.xcmp.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xcmp.xm2.msky130_fd_pr__nfet_01v8[gm]
meas tran pair_gm_mean avg pair_gm from=$&strobe_at to=$&integrated_at
let comparator_gm = pair_gm_mean / 2
print integration_time comparator_gm
.endc
.end
}]
    return $text
}

proc noise::run {header netlist dir} {
    variable boltzmann
    variable window

    file mkdir $dir
    set out [open [file join $dir noise.sp] w]
    puts $out [deck $header $netlist [file normalize $dir]]
    close $out
    corner::spiceinit $dir

    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b noise.sp > noise.log 2>@1}]
    cd $here
    set log [open [file join $dir noise.log]]
    set text [read $log]
    close $log
    if {$failed || [regexp -line {^Error} $text]} {
        error "ngspice failed, see [file join $dir noise.log]"
    }
    foreach {name var} {gm gm integration_time integration comparator_gm comparator_gm
                        comparator_transconductance comparator_transconductance
                        integrating_capacitance capacitor} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "no $name in [file join $dir noise.log]"
        }
        set $var $value
    }

    set temp [expr {$::env(SIGNOFF_TEMP) + 273.15}]
    set gain_charge [expr {$gm * $window}]

    # transconductor over the two windows
    set ota [integrate [read_spectrum [file join $dir ota_noise.txt]] noise::window_weight]
    set ota_uv [expr {1e6 * sqrt($ota) / $gain_charge}]

    # DAC current over its integration time, late less early
    set dac [integrate [read_spectrum [file join $dir dac_noise.txt]] [list noise::box_weight_dac]]
    set dac_uv [expr {1e6 * sqrt($dac) / $gain_charge}]

    # reset kT/C sampled on both capacitors
    set ktc_uv [expr {1e6 * sqrt(2.0 * $boltzmann * $temp * $capacitor) / $gain_charge}]

    # Comparator pair: the differential drain current noise from .noise,
    # integrated over the first phase and referred through its transconductance.
    # The hand formula 4kT gamma / (gm T), gamma of 2/3, is printed beside it.
    variable integration_time $integration
    set integrator_gain [expr {$gain_charge / $capacitor}]
    set pair [integrate [read_spectrum [file join $dir comparator_noise.txt]] noise::box_weight_comparator]
    set comparator_v [expr {sqrt($pair) / ($comparator_transconductance * $integration)}]
    set comparator_uv [expr {1e6 * $comparator_v / $integrator_gain}]
    set formula_v [expr {sqrt(4.0 * $boltzmann * $temp * (2.0 / 3.0) / ($comparator_gm * $integration))}]
    set formula_uv [expr {1e6 * $formula_v / $integrator_gain}]

    set total [expr {sqrt($ota_uv**2 + $dac_uv**2 + $ktc_uv**2 + $comparator_uv**2)}]
    return [dict create gm_ms [expr {1e3 * $gm}] capacitance_ff [expr {1e15 * $capacitor}] ota_uv $ota_uv dac_uv $dac_uv ktc_uv $ktc_uv \
                comparator_uv $comparator_uv comparator_formula_uv $formula_uv integration_ps [expr {1e12 * $integration}] \
                window_rms_uv $total]
}

proc noise::box_weight_dac {f} {
    variable dac_time
    box_weight $f $dac_time
}

proc noise::box_weight_comparator {f} {
    variable integration_time
    box_weight $f $integration_time
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
        set dir $::env(SIGNOFF_DIR)
    } else {
        lassign $argv corner
        if {$corner eq ""} { set corner tt }
        set dir [file join build noise $corner]
        file mkdir $dir
        set header [file join $dir header.spice]
        set out [open $header w]
        puts $out [corner::header $corner]
        close $out
        set netlist build/spice/cells.spice
        set ::env(SIGNOFF_TEMP) [dict get [corner::get $corner] temp]
    }
    if {[catch {noise::run $header $netlist $dir} terms]} {
        puts stderr $terms
        exit 1
    }
    dict for {name value} $terms {
        puts [format "%s = %.4g" $name $value]
    }
}
