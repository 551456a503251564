.subckt legrim_clkgen clk en p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss

* clock inverter
* minimum size, it only feeds one nand input
xclock_n clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_p clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 gate: clk, en and phase 2 released
* series nmos at three times minimum to match the parallel pmos
xgate1_na start1_n clk stack1a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgate1_nb stack1a en stack1b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgate1_nc stack1b release1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* each parallel pmos pulls up alone, so it is sized to match the nmos stack
xgate1_pa start1_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate1_pb start1_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate1_pc start1_n release1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 gate: inverted clk, en and phase 1 released
xgate2_na start2_n clock_bar stack2a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgate2_nb stack2a en stack2b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgate2_nc stack2b release2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgate2_pa start2_n clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate2_pb start2_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate2_pc start2_n release2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 drivers
* three stages to p1 and two to p1b, so p1b leads by one small inverter
xp1_sn early1 start1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1_sp early1 start1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* predriver at a quarter of the output stage
xp1_mn drive1_n early1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_mp drive1_n early1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* output stage for 0.5 pF of switch gates in under 1 ns at slow_cold
xp1_on p1 drive1_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_op p1 drive1_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* p1b path sized as the p1 path
xp1b_mn drive1b start1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1b_mp drive1b start1_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp1b_on p1b drive1b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1b_op p1b drive1b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* strobe
* small, it drives only the comparator clock devices
xstrobe_sn strobe_n early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe_sp strobe_n early1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobe_on strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobe_op strobe strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* phase 1 delay
* two equal rc stages with an inverter between them, so each edge crosses one rising and one
* falling ramp and the receiver threshold cancels to first order
* 46 um of poly keeps the driving gate a small part of the stage resistance
xdelay1a_r start1_n ramp1a vss sky130_fd_pr__res_high_po_0p35 l=46
* accumulation-mode pfet with its nwell on vss as the capacitor
* a mim would move with the resistor, while the oxide and the poly width follow the transistor corner against the gate delays
xdelay1a_c vss ramp1a vss vss sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt keeps the receiver sharp at slow_cold, and minimum width limits its through current on the slow ramp
xdelay1a_n middle1 ramp1a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1a_p middle1 ramp1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay1b_r middle1 ramp1b vss sky130_fd_pr__res_high_po_0p35 l=46
xdelay1b_c vss ramp1b vss vss sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5 times the first receiver for the two stages it drives, at the same n to p ratio so the thresholds match
xp1d_in start1d_n ramp1b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.86 ps=1.86
xp1d_ip start1d_n ramp1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delayed phase 1 drivers
* sized as the phase 1 drivers
xp1d_sn late1 start1d_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1d_sp late1 start1d_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1d_mn drive1d_n late1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1d_mp drive1d_n late1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp1d_on p1d drive1d_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1d_op p1d drive1d_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1db_mn drive1db start1d_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1db_mp drive1db start1d_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp1db_on p1db drive1db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1db_op p1db drive1db vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* non-overlap from p1d
* phase 2 may start only after p1d has fallen and this rc has run out, which sets the gap
xhold1_r p1d hold1 vss sky130_fd_pr__res_high_po_0p35 l=15
xhold1_c hold1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* minimum size, it feeds one nand input
xrelease2_n release2 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease2_p release2 hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 drivers
* sized as the phase 1 drivers
xp2_sn early2 start2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2_sp early2 start2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_mn drive2_n early2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_mp drive2_n early2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2_on p2 drive2_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_op p2 drive2_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2b_mn drive2b start2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b_mp drive2b start2_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2b_on p2b drive2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2b_op p2b drive2b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* strobe load copy on early2 to balance the two phases
xdummy_n dummy_n early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_p dummy_n early2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 delay
* as the phase 1 delay
xdelay2a_r start2_n ramp2a vss sky130_fd_pr__res_high_po_0p35 l=46
xdelay2a_c vss ramp2a vss vss sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay2a_n middle2 ramp2a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2a_p middle2 ramp2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2b_r middle2 ramp2b vss sky130_fd_pr__res_high_po_0p35 l=46
xdelay2b_c vss ramp2b vss vss sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2d_in start2d_n ramp2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.86 ps=1.86
xp2d_ip start2d_n ramp2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delayed phase 2 drivers
* sized as the phase 1 drivers
xp2d_sn late2 start2d_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2d_sp late2 start2d_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2d_mn drive2d_n late2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2d_mp drive2d_n late2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2d_on p2d drive2d_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2d_op p2d drive2d_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2db_mn drive2db start2d_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2db_mp drive2db start2d_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2db_on p2db drive2db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2db_op p2db drive2db vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* non-overlap from p2d
* as from p1d
xhold2_r p2d hold2 vss sky130_fd_pr__res_high_po_0p35 l=15
xhold2_c hold2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrelease1_n release1 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease1_p release1 hold2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_start1 start1_n vss 5f
cw_start2 start2_n vss 5f
cw_early1 early1 vss 5f
cw_early2 early2 vss 5f
cw_start1d start1d_n vss 5f
cw_start2d start2d_n vss 5f
cw_release1 release1 vss 3f
cw_release2 release2 vss 3f
cw_p1 p1 vss 10f
cw_p1b p1b vss 10f
cw_p1d p1d vss 10f
cw_p1db p1db vss 10f
cw_p2 p2 vss 10f
cw_p2b p2b vss 10f
cw_p2d p2d vss 10f
cw_p2db p2db vss 10f
cw_strobe strobe vss 5f

.ends legrim_clkgen
