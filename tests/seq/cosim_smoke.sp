LINTU sequencer d_cosim smoke test

* Two runs back to back, the first with pattern 5'b00110 and the second with
* 5'b11010. Run from the project root after make seq.
.param vdd=1.8
.csparam threshold={vdd/2}

* Run timing, for the latency of lintu_seq
* CLK rises at 50 ns + k*100 ns. TEST rises at 520 ns and 9520 ns, so each run
* starts at the third edge after that (750 ns and 9750 ns) and lasts 8.6 us
* (OFF, NOFB and LG of 2 us, FB of 2.6 us).
.param run1=750n run2=9750n state=2u fbstate=2.6u

* Comparator pattern bits, OFF NOFB FB, FB against A's lower gain, and LG
.param first_off=0 first_nofb=1 first_fb=1 first_low=0 first_lg=0
.param second_off=0 second_nofb=1 second_fb=0 second_low=1 second_lg=1

* Sequencer
* This deck keeps its own bridges, because benches/seq.inc names the image
* under $ROOT, which only signoff fills in. The vvp path is relative to the
* project root and must be lower case, because ngspice folds the model line.
.subckt seq_wrapper CLK RST_N TEST EN_REQ LG_REQ CMP_Q AMP_EN FB_EN LG RSTA RSTB TRKB CMP_CLK ALOW RES0 RES1 RES2 RES3 RES4 DONE VSS
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(TEST VSS) %vd(EN_REQ VSS) %vd(LG_REQ VSS) %vd(CMP_Q VSS)]
+ [dclk drst_n dtest den_req dlg_req dcmp_q] to_logic
acore [dclk drst_n dtest den_req dlg_req dcmp_q]
+ [damp_en dfb_en dlg drsta drstb dtrkb dcmp_clk dalow dres0 dres1 dres2 dres3 dres4 ddone] core
aout [damp_en dfb_en dlg drsta drstb dtrkb dcmp_clk dalow dres0 dres1 dres2 dres3 dres4 ddone]
+ [%vd(AMP_EN VSS) %vd(FB_EN VSS) %vd(LG VSS) %vd(RSTA VSS) %vd(RSTB VSS) %vd(TRKB VSS)
+ %vd(CMP_CLK VSS) %vd(ALOW VSS) %vd(RES0 VSS) %vd(RES1 VSS) %vd(RES2 VSS)
+ %vd(RES3 VSS) %vd(RES4 VSS) %vd(DONE VSS)] to_level
.model core d_cosim simulation="ivlng" sim_args=["build/seq/lintu_seq.vvp"] delay=100p
.ends seq_wrapper

xseq clk rst_n test en_req lg_req cmp_q amp_en fb_en lg rsta rstb trkb cmp_clk alow res0 res1 res2 res3 res4 done 0 seq_wrapper

* Tester
* LG_REQ rises between the runs, so LG must follow it in mission mode and stay
* low in the second run's OFF state.
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p {50n - 200p} 100n)
vrst rst_src 0 pwl(0 0 320n 0 {320n + 200p} {vdd})
vtest test_src 0 pwl(0 0 520n 0 {520n + 200p} {vdd} 1020n {vdd} {1020n + 200p} 0
+ 9520n 0 {9520n + 200p} {vdd} 10020n {vdd} {10020n + 200p} 0)
ven en_src 0 pwl(0 0 200n 0 {200n + 200p} {vdd})
vlg lg_src 0 pwl(0 0 9420n 0 {9420n + 200p} {vdd})
rclk clk_src clk 100
rrst rst_src rst_n 100
rtest test_src test 100
ren en_src en_req 100
rlg lg_src lg_req 100

* Comparator stand-in
* The latch is transparent while CMP_CLK is high, so CMP_Q picks up the
* pattern bit at the strobe and holds it until the next one. Each bit is set
* up at cycle 10 of its state, and the FB state's second one at cycle 20.
vpattern pattern 0 pwl(0 0
+ {run1 + 0.5*state} 0 {run1 + 0.5*state + 200p} {vdd*first_off}
+ {run1 + 1.5*state} {vdd*first_off} {run1 + 1.5*state + 200p} {vdd*first_nofb}
+ {run1 + 2.5*state} {vdd*first_nofb} {run1 + 2.5*state + 200p} {vdd*first_fb}
+ {run1 + 3*state} {vdd*first_fb} {run1 + 3*state + 200p} {vdd*first_low}
+ {run1 + 2.5*state + fbstate} {vdd*first_low} {run1 + 2.5*state + fbstate + 200p} {vdd*first_lg}
+ {run2 + 0.5*state} {vdd*first_lg} {run2 + 0.5*state + 200p} {vdd*second_off}
+ {run2 + 1.5*state} {vdd*second_off} {run2 + 1.5*state + 200p} {vdd*second_nofb}
+ {run2 + 2.5*state} {vdd*second_nofb} {run2 + 2.5*state + 200p} {vdd*second_fb}
+ {run2 + 3*state} {vdd*second_fb} {run2 + 3*state + 200p} {vdd*second_low}
+ {run2 + 2.5*state + fbstate} {vdd*second_low} {run2 + 2.5*state + fbstate + 200p} {vdd*second_lg})
acomp_in [pattern cmp_clk] [dpattern dstrobe] to_logic
acomp dpattern dstrobe null null dcomp dcomp_n comparator
acomp_out [dcomp] [cmp_q_src] to_level
rcmp cmp_q_src cmp_q 100

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model comparator d_dlatch data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=10p fall_delay=10p ic=0

.control
tran 1n 18.5u

* First run, read after done and before the second run clears it
meas tran res0_first find v(res0) at=9.5u
meas tran res1_first find v(res1) at=9.5u
meas tran res2_first find v(res2) at=9.5u
meas tran res3_first find v(res3) at=9.5u
meas tran res4_first find v(res4) at=9.5u
meas tran done_first find v(done) at=9.5u
let word = (res0_first gt threshold) + 2*(res1_first gt threshold) + 4*(res2_first gt threshold)
let word = word + 8*(res3_first gt threshold) + 16*(res4_first gt threshold)
let finished = done_first gt threshold
echo "result = $&word"
echo "done = $&finished"

* A's gain select in the first run, at FB cycles 12 and 20 and LG cycle 12
meas tran alow_before find v(alow) at=6.0u
meas tran alow_during find v(alow) at=6.8u
meas tran alow_after find v(alow) at=8.6u
let selected = alow_before gt threshold
echo "alow = $&selected"
let selected = alow_during gt threshold
echo "alow = $&selected"
let selected = alow_after gt threshold
echo "alow = $&selected"

* Gain mode at FB cycle 20 and LG cycle 12 of the first run, in mission mode
* with LG_REQ high, and at OFF cycle 7 of the second run
meas tran lg_fb find v(lg) at=6.8u
meas tran lg_lg find v(lg) at=8.6u
meas tran lg_mission find v(lg) at=9.6u
meas tran lg_off find v(lg) at=10.5u
let mode = lg_fb gt threshold
echo "lg = $&mode"
let mode = lg_lg gt threshold
echo "lg = $&mode"
let mode = lg_mission gt threshold
echo "lg = $&mode"
let mode = lg_off gt threshold
echo "lg = $&mode"

* done still low in the first run's LG state
meas tran done_lg find v(done) at=8.6u
let finished = done_lg gt threshold
echo "done = $&finished"

* Second run
meas tran res0_second find v(res0) at=18.45u
meas tran res1_second find v(res1) at=18.45u
meas tran res2_second find v(res2) at=18.45u
meas tran res3_second find v(res3) at=18.45u
meas tran res4_second find v(res4) at=18.45u
meas tran done_second find v(done) at=18.45u
let word = (res0_second gt threshold) + 2*(res1_second gt threshold) + 4*(res2_second gt threshold)
let word = word + 8*(res3_second gt threshold) + 16*(res4_second gt threshold)
let finished = done_second gt threshold
echo "result = $&word"
echo "done = $&finished"
.endc

.end
