* PARAMETERS
* A deck sets its own values with .param lines after the include, or with alterparam.
.param code=32 vtest=0 test_en=0 level=0 level_late=0 pulses=0 amp=1m strobe_en=1
.param vtest_pattern=0
.param vref=1.2
.param fwhm=537p
.param sigma={fwhm/2.35482}

* Each channel is deskewed as a tester does: its ideal edges lead by the
* buffer delay that each rising and falling edge shows at tt with the pin
* loads of the slice on its extracted core (bench deskew), so the buffered
* edges fall on the frame times of the timing table.
.param win_e_rise=165p win_e_fall=150p win_l_rise=149p win_l_fall=138p
.param strobe_rise=142p strobe_fall=139p rst_rise=243p rst_fall=169p
.param edge=50p
.param period=10n

* ACCURACY
* The integrator difference is read to tens of microvolts on 1.2 V nodes, which the
* default reltol of 1e-3 does not resolve.
.options reltol=3e-5

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* FRAME CLOCKS
Vwin_e_in win_e_in 0 PULSE(0 {vdd} {4.0n-win_e_rise-edge/2} {edge} {edge} {1.0n-win_e_fall+win_e_rise-edge} {period})
Vwin_l_in win_l_in 0 PULSE(0 {vdd} {5.1n-win_l_rise-edge/2} {edge} {edge} {1.0n-win_l_fall+win_l_rise-edge} {period})
Vstrobe_in strobe_in 0 PULSE(0 {vdd*strobe_en} {6.2n-strobe_rise-edge/2} {edge} {edge} {3.0n-strobe_fall+strobe_rise-edge} {period})
Vrst_in rst_in 0 PULSE({vdd} 0 {3.5n-rst_fall-edge/2} {edge} {edge} {6.0n-rst_rise+rst_fall-edge} {period})
xbuf_win_e win_e_in 0 0 vdrive vdrive win_e sky130_fd_sc_hd__buf_2
xbuf_win_l win_l_in 0 0 vdrive vdrive win_l sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_in 0 0 vdrive vdrive strobe sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vdrive vdrive rst sky130_fd_sc_hd__buf_2

* MODE AND TRIM PINS
* Static pins from the tester through its 1 kohm output resistance
Vtest_en_in test_en_in 0 {vdd*test_en}
Vtrim0_in trim0_in 0 {vdd*(code-2*floor(code/2))}
Vtrim1_in trim1_in 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2_in trim2_in 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3_in trim3_in 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim4_in trim4_in 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtrim5_in trim5_in 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rtest_en test_en_in test_en 1k
Rtrim0 trim0_in trim0 1k
Rtrim1 trim1_in trim1 1k
Rtrim2 trim2_in trim2 1k
Rtrim3 trim3_in trim3 1k
Rtrim4 trim4_in trim4 1k
Rtrim5 trim5_in trim5 1k

* REPLICA, RESET AND TEST LEVELS
* With vtest_pattern set, VTEST steps to that level below VREP in a frame whose
* pattern bit is 1 and above it otherwise, so the test-mode decisions follow
* the pattern. The pin's 5 pF settles with about 6 ns, so the first bit after
* a run of the other value is still near VREP in its early window and may
* decide either way. Later bits of a run are settled. The step is a current
* into the tester's 1 kohm, which adds no node, because a zero-volt source in
* series moved the other benches' figures within the solver's tolerance.
Vrep_src vrep_src 0 {vref}
Rrep vrep_src vrep 100
Crep vrep 0 2p
Vrst_src vrst_src 0 {vref}
Rrst vrst_src vrst 200
Crst vrst 0 2p
Vtest_src vtest_src 0 {vref+vtest}
Rtest vtest_src vtest 1k
Btest_pattern 0 vtest I = {vtest_pattern/1k}*(1 - 2*v(pattern))
Ctest vtest 0 1p

* DETECTOR MODEL
* A level rides on VDET from 1 ns before the frame to the middle of the dump
* gap (level) or from there to 3 ns (level_late), so it covers its whole
* window and changes only while the transconductor output is dumped.
Vlevel_win level_win 0 PULSE(0 {vdd} {3.0n-edge/2} {edge} {edge} {2.1n-edge} {period})
Vlate_win late_win 0 PULSE(0 {vdd} {5.1n-edge/2} {edge} {edge} {1.9n-edge} {period})

* PRBS7 (x^7 + x^6 + 1, seed all ones), one bit per frame from frame 0, one period
Vpattern pattern 0 PWL(0 0 60n 0 60.02n 1 70n 1 70.02n 0 120n 0 120.02n 1 140n 1 140.02n 0
+ 180n 0 180.02n 1 190n 1 190.02n 0 200n 0 200.02n 1 210n 1 210.02n 0 240n 0 240.02n 1
+ 280n 1 280.02n 0 300n 0 300.02n 1 310n 1 310.02n 0 340n 0 340.02n 1 350n 1 350.02n 0
+ 360n 0 360.02n 1 380n 1 380.02n 0 400n 0 400.02n 1 430n 1 430.02n 0 440n 0 440.02n 1
+ 450n 1 450.02n 0 460n 0 460.02n 1 470n 1 470.02n 0 490n 0 490.02n 1 540n 1 540.02n 0
+ 550n 0 550.02n 1 560n 1 560.02n 0 600n 0 600.02n 1 630n 1 630.02n 0 660n 0 660.02n 1
+ 670n 1 670.02n 0 690n 0 690.02n 1 700n 1 700.02n 0 720n 0 720.02n 1 740n 1 740.02n 0
+ 750n 0 750.02n 1 770n 1 770.02n 0 780n 0 780.02n 1 790n 1 790.02n 0 800n 0 800.02n 1
+ 820n 1 820.02n 0 830n 0 830.02n 1 870n 1 870.02n 0 880n 0 880.02n 1 900n 1 900.02n 0
+ 930n 0 930.02n 1 950n 1 950.02n 0 960n 0 960.02n 1 970n 1 970.02n 0 990n 0 990.02n 1
+ 1000n 1 1000.02n 0 1010n 0 1010.02n 1 1040n 1 1040.02n 0 1050n 0 1050.02n 1 1080n 1
+ 1080.02n 0 1100n 0 1100.02n 1 1120n 1 1120.02n 0 1140n 0 1140.02n 1 1150n 1 1150.02n 0
+ 1160n 0 1160.02n 1 1170n 1 1170.02n 0 1180n 0 1180.02n 1 1190n 1 1190.02n 0 1200n 0
+ 1200.02n 1)

* The pulse time is taken within a 10 ns cycle that starts at frame time 6.0 ns,
* where the pulses are nil, so the floor() wrap causes no step.
Bdet vdet_src 0 V = {vref} + {level}*v(level_win)/{vdd} + {level_late}*v(late_win)/{vdd}
+ + {pulses*amp}*exp(-0.5*((time - {period}*floor(time/{period}) - 4.55n - 1n*v(pattern))/{sigma})^2)
Rdet vdet_src vdet 100
Cdet vdet 0 100f

* SLICE
xslice vdd 0 vdet vrep vtest vrst win_e win_l strobe rst test_en
+ trim0 trim1 trim2 trim3 trim4 trim5 dout whaslice

* COUNTER INPUT
Cdout dout 0 10f
xcount win_e dout 0 0 vdrive vdrive count_q sky130_fd_sc_hd__dfxtp_1

* PROBE NODES
* vdd            slice supply, from Vdd alone, so i(Vdd) is the slice's current
* vdrive         clock buffers and counter flip-flop
* win_e win_l strobe rst test_en trim0 to trim5   buffered slice inputs
* vdet vrep vtest vrst                            slice analog pins
* dout           slice output, loaded by 10 fF and the counter flip-flop
* count_q        DOUT as the counter takes it at each WIN_E rise
* pattern        PRBS7 bit of frame n, 0 or 1 V, from t = 10n ns to 10(n+1) ns
* t = 0 is 6.0 ns into a frame, inside RST, so frame n starts at 4 ns + n x 10 ns.
