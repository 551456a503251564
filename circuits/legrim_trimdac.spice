.subckt legrim_trimdac topp topn trim0 trim1 trim2 trim3 trim4 trim5
+ p1 p1b p2 p2b vrefp vrefn vcmr vdd vss

* bit complements
* static, so minimum size
xinv0_n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0_p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4_n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5_n trim5b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5_p trim5b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference buses
* vcmr in p1, vrefp (hi) or vrefn (lo) in p2, at most 0.4 pf of bottom plates each
xhi_cm_n hi p1 vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_cm_p hi p1b vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_ref_n hi p2 vrefp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhi_ref_p hi p2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_cm_n lo p1 vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_cm_p lo p1b vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_ref_n lo p2 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_ref_p lo p2b vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sign select
* static, small for junction load
xsetp_hi_n setp trim5b hi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp_hi_p setp trim5 hi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp_lo_n setp trim5 lo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp_lo_p setp trim5b lo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn_hi_n setn trim5 hi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn_hi_p setn trim5b hi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn_lo_n setn trim5b lo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn_lo_p setn trim5 lo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* magnitude bits, side p
* static, small for junction load
xbp0_set_n bp0 trim0 setp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp0_set_p bp0 trim0b setp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp0_cm_n bp0 trim0b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp0_cm_p bp0 trim0 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1_set_n bp1 trim1 setp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1_set_p bp1 trim1b setp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1_cm_n bp1 trim1b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1_cm_p bp1 trim1 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2_set_n bp2 trim2 setp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2_set_p bp2 trim2b setp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2_cm_n bp2 trim2b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2_cm_p bp2 trim2 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp3_set_n bp3 trim3 setp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp3_set_p bp3 trim3b setp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp3_cm_n bp3 trim3b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp3_cm_p bp3 trim3 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4_set_n bp4 trim4 setp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4_set_p bp4 trim4b setp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4_cm_n bp4 trim4b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp4_cm_p bp4 trim4 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* magnitude bits, side n
* static, small for junction load
xbn0_set_n bn0 trim0 setn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0_set_p bn0 trim0b setn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0_cm_n bn0 trim0b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0_cm_p bn0 trim0 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_set_n bn1 trim1 setn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_set_p bn1 trim1b setn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_cm_n bn1 trim1b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_cm_p bn1 trim1 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_set_n bn2 trim2 setn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_set_p bn2 trim2b setn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_cm_n bn2 trim2b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_cm_p bn2 trim2 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_set_n bn3 trim3 setn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_set_p bn3 trim3b setn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_cm_n bn3 trim3b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_cm_p bn3 trim3 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_set_n bn4 trim4 setn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_set_p bn4 trim4b setn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_cm_n bn4 trim4b vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_cm_p bn4 trim4 vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bridge node dc path
* only holds the floating node, so small
xxp_cm_n xp p1 vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxp_cm_p xp p1b vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxn_cm_n xn p1 vcmr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxn_cm_p xn p1b vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit arrays
* The bridge is one unit against 32 on its node, so each 40 fF unit gives 1.25 fF at the top.
* Units this large keep the corner spread of the step against Cs1 near 3%.
* The bridge is 5% over a unit, for the 65 fF of wiring that the layout puts on each bridge node.
xcbridgep xp topp sky130_fd_pr__cap_mim_m3_1 w=4.44 l=4.44
xcp0_0 xp bp0 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp1_0 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp1_1 xp bp1 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp2_0 xp bp2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp2_1 xp bp2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp2_2 xp bp2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp2_3 xp bp2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp3_0 xp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp3_1 xp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp3_2 xp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp3_3 xp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp3_4 xp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp3_5 xp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp3_6 xp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp3_7 xp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_0 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_1 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_2 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_3 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_4 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_5 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_6 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_7 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_8 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_9 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_10 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_11 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_12 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_13 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_14 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcp4_15 xp bp4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcbridgen xn topn sky130_fd_pr__cap_mim_m3_1 w=4.44 l=4.44
xcn0_0 xn bn0 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn1_0 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn1_1 xn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn2_0 xn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn2_1 xn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn2_2 xn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn2_3 xn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn3_0 xn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn3_1 xn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn3_2 xn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn3_3 xn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn3_4 xn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn3_5 xn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn3_6 xn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn3_7 xn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_0 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_1 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_2 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_3 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_4 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_5 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_6 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_7 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_8 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_9 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_10 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_11 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_12 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_13 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_14 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xcn4_15 xn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33

.ends legrim_trimdac
