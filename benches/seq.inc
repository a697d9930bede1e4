* LINTU production-test sequencer in d_cosim, with its logic bridges

.subckt lintu_seq_die CLK RST_N TEST EN_REQ LG_REQ CMP_Q AMP_EN FB_EN LG RSTA RSTB TRKB CMP_CLK ALOW RES0 RES1 RES2 RES3 RES4 DONE VDD VSS

* Input bridges, threshold at half supply
aseq_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(TEST VSS) %vd(EN_REQ VSS) %vd(LG_REQ VSS) %vd(CMP_Q VSS)]
+ [dclk drst_n dtest den_req dlg_req dcmp_q] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Sequencer logic
* The 100 ps delay stands for clock-to-output of the flip-flops.
aseq_core [dclk drst_n dtest den_req dlg_req dcmp_q]
+ [damp_en dfb_en dlg drsta drstb dtrkb dcmp_clk dalow dres0 dres1 dres2 dres3 dres4 ddone] seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/lintu_seq.vvp"] delay=100p

* Output bridges
aseq_out [damp_en dfb_en dlg drsta drstb dtrkb dcmp_clk dalow dres0 dres1 dres2 dres3 dres4 ddone]
+ [%vd(amp_en_d VSS) %vd(fb_en_d VSS) %vd(lg_d VSS) %vd(rsta_d VSS) %vd(rstb_d VSS) %vd(trkb_d VSS)
+ %vd(cmp_clk_d VSS) %vd(alow_d VSS) %vd(res0_d VSS) %vd(res1_d VSS) %vd(res2_d VSS)
+ %vd(res3_d VSS) %vd(res4_d VSS) %vd(done_d VSS)] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

rseq_amp_en  amp_en_d  AMP_EN  100
rseq_fb_en   fb_en_d   FB_EN   100
rseq_lg      lg_d      LG      100
rseq_rsta    rsta_d    RSTA    100
rseq_rstb    rstb_d    RSTB    100
rseq_trkb    trkb_d    TRKB    100
rseq_cmp_clk cmp_clk_d CMP_CLK 100
rseq_alow    alow_d    ALOW    100
rseq_res0    res0_d    RES0    100
rseq_res1    res1_d    RES1    100
rseq_res2    res2_d    RES2    100
rseq_res3    res3_d    RES3    100
rseq_res4    res4_d    RES4    100
rseq_done    done_d    DONE    100

.ends lintu_seq_die
