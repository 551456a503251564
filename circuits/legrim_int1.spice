.subckt legrim_int1 inp inn outp outm sump sumn ota_inp ota_inm vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst cal trim0 trim1
+ trim2 trim3 trim4 trim5 atestp atestn vdd vss

* amplifier
xota ota_inp ota_inm outp outm cmfb1 cmfb2 p1 p1b p2 p2b vbn vcn vcp vbp vbl vrep vcmr vdd vss legrim_ota1

* decode
* static, so minimum size
xinv_cal_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_cal_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_rst_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_rst_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sized for the switch gates they drive
xnand_samp_n0 sampb p1d nand_samp_s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_samp_n1 nand_samp_s0 calb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_samp_p0 sampb p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_samp_p1 sampb calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_samp_n samp sampb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_samp_p samp sampb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_up_n0 upb p2d nand_up_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_up_n1 nand_up_s0 dout nand_up_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_up_n2 nand_up_s1 calb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_up_p0 upb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_up_p1 upb dout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_up_p2 upb calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_up_n up upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_up_p up upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_dn_n0 dnb p2d nand_dn_s0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_dn_n1 nand_dn_s0 doutb nand_dn_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_dn_n2 nand_dn_s1 calb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnand_dn_p0 dnb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_dn_p1 dnb doutb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_dn_p2 dnb calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_dn_n dn dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_dn_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input sampling
* w/l of 75, two in series with cs1 under 9 kohm at slow_cold
xinp_samp_n botp samp inp vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xinp_samp_p botp sampb inp vdd sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xinn_samp_n botn samp inn vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xinn_samp_p botn sampb inn vdd sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 ad=7.6125 as=7.6125 pd=53.08 ps=53.08

* feedback dac
* single devices: vrefp and vrefn are far from the rail that turns each off
xbotp_refp botp upb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xbotp_refn botp dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xbotn_refp botn dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xbotn_refn botn up vrefn vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08

* top plates
* w/l of 75, two in series with cs1 under 9 kohm at slow_cold
xtopp_cm_n topp p1 vcmx vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xtopp_cm_p topp p1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xtopn_cm_n topn p1 vcmx vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xtopn_cm_p topn p1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xtopp_sum_n topp p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xtopp_sum_p topp p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 ad=7.6125 as=7.6125 pd=53.08 ps=53.08
xtopn_sum_n topn p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 ad=3.2625 as=3.2625 pd=23.08 ps=23.08
xtopn_sum_p topn p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=26.25 l=0.35 ad=7.6125 as=7.6125 pd=53.08 ps=53.08

* differential reset
* a few hundred ohms clears ci within a cycle
xrst_out_n outp rst outm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst_out_p outp rstb outm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrst_sum_n sump rst sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst_sum_p sump rstb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Reset also puts both summing nodes on vcmx, so Ci leaves reset with its common-mode
* charge set. Left floating, the common mode overshoots after power-up and starves the tail.
xrst_sump_cm_n sump rst vcmx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst_sump_cm_p sump rstb vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrst_sumn_cm_n sumn rst vcmx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrst_sumn_cm_p sumn rstb vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* calibration
* holds cs1 bottom plates on vcmr, static in cal, so moderate
xbotp_cal_n botp cal vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbotp_cal_p botp calb vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotn_cal_n botn cal vcmr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbotn_cal_p botn calb vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a few kohm in series with 20 kohm of poly
xatestp_sw_n outp cal atestp_r vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xatestp_sw_p outp calb atestp_r vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xatestn_sw_n outm cal atestn_r vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xatestn_sw_p outm calb atestn_r vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 kohm keeps pad capacitance off the ota outputs
xatestp_res atestp_r atestp vss sky130_fd_pr__res_high_po_0p69 l=42
xatestn_res atestn_r atestn vss sky130_fd_pr__res_high_po_0p69 l=42

* trim dac on the cs1 top plates
xtrimdac topp topn trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b p2 p2b vrefp vrefn vcmr vdd vss legrim_trimdac

* sampling and integrating capacitors
* 0.5 pF units, cs1 = 2 pF and ci1 = 5 pF a side
xcsp0 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsn0 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcip9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin0 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin1 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin2 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin3 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin4 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin5 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin6 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin7 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin8 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcin9 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.ends legrim_int1
