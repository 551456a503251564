.subckt legrim_int2 inp inn outp outm sump sumn ota_inp ota_inm vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst vdd vss

* amplifier
xota ota_inp ota_inm outp outm cmfb1 cmfb2 p1 p1b p2 p2b vbn vcn vcp vbp vbl vrep vcmr vdd vss legrim_ota2

* decode
* static, so minimum size
xinv_rst_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rst_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sized for the switch gates they drive
xnand_up_n0 upb p2d nand_up_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_up_n1 nand_up_s0 dout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_up_p0 upb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_up_p1 upb dout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_up_n up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_up_p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_dn_n0 dnb p2d nand_dn_s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_dn_n1 nand_dn_s0 doutb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_dn_p0 dnb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_dn_p1 dnb doutb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_dn_n dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_dn_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sampling
* w/l of 20, cs2 is a quarter of cs1
xinp_samp_n botp p1d inp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinp_samp_p botp p1db inp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinn_samp_n botn p1d inn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn_samp_p botn p1db inn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* feedback dac
* single devices: vrefp and vrefn are far from the rail that turns each off
xbotp_refp botp upb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xbotp_refn botp dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbotn_refp botn dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xbotn_refn botn up vrefn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* top plates
* w/l of 20, cs2 is a quarter of cs1
xtopp_cm_n topp p1 vcmx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtopp_cm_p topp p1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtopn_cm_n topn p1 vcmx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtopn_cm_p topn p1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtopp_sum_n topp p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtopp_sum_p topp p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtopn_sum_n topn p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtopn_sum_p topn p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* differential reset
* a few hundred ohms clears ci within a cycle
xrst_out_n outp rst outm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_out_p outp rstb outm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_sum_n sump rst sumn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_sum_p sump rstb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Reset also puts both summing nodes on vcmx, so Ci leaves reset with its common-mode
* charge set. Left floating, the common mode overshoots after power-up and starves the tail.
xrst_sump_cm_n sump rst vcmx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_sump_cm_p sump rstb vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_sumn_cm_n sumn rst vcmx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst_sumn_cm_p sumn rstb vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling and integrating capacitors
* 0.25 pF units, cs2 = 0.5 pF and ci2 = 1 pF a side
xcsp0 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcsn0 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcip0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcip1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcip2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcip3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcin0 sump outm sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcin1 sump outm sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcin2 sump outm sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcin3 sump outm sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02

* wire loads, mim bottom plates at 10% of the mim value
cw_botp botp vss 50f
cw_botn botn vss 50f
cw_outp outp vss 120f
cw_outm outm vss 120f
cw_topp topp vss 20f
cw_topn topn vss 20f
cw_sump sump vss 20f
cw_sumn sumn vss 20f

.ends legrim_int2
