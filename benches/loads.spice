* bench loads built from the product's own devices

* second integrator's input network, as legrim_int2 draws it, with dout held low
* its summing nodes are replaced by vcmx, the level they hold in the loop
.subckt int2_input_load inp inn vrefp vrefn vcmx p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
xsamp_pn botp p1d inp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsamp_pp botp p1db inp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xsamp_mn botn p1d inn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsamp_mp botn p1db inn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xdac_p botp p2d vrefn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdac_m botn p2db vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtop_p1n topp p1 vcmx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop_p1p topp p1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtop_m1n topn p1 vcmx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop_m1p topn p1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtop_p2n topp p2 vcmx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop_p2p topp p2b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xtop_m2n topn p2 vcmx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtop_m2p topn p2b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcsp0 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcsn0 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
cw_botp botp vss 50f
cw_botn botn vss 50f
cw_inp inp vss 20f
cw_inn inn vss 20f
.ends int2_input_load

* gate capacitance of an input pair, for the summing nodes of a loop broken at the gates
* the copy has its own tail from vbn, so it follows the amplifier's operating point over corners
.subckt ota1_gate_copy gatep gatem vbn vdd vss
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
xinp vdd gatep tail vss sky130_fd_pr__nfet_01v8 w=100 l=3 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xinm vdd gatem tail vss sky130_fd_pr__nfet_01v8 w=100 l=3 nf=10 ad=29 as=29 pd=205.8 ps=205.8
.ends ota1_gate_copy

.subckt ota2_gate_copy gatep gatem vbn vdd vss
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8
xinp vdd gatep tail vss sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xinm vdd gatem tail vss sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
.ends ota2_gate_copy
