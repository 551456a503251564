* legrim_ota2 loop gain in its integrator networks

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0.4
ibias vdd ibias 10u
xbias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd 0 legrim_bias
vinp inputp 0 0.8
vinn inputn 0 0.8
rinp inputp inp 1k
rinn inputn inn 1k

* switch phases, set by alterparam for each network
.param phase1_on=0 phase2_on=1 atest_on=0
vphase1 phase1 0 dc {vdd*phase1_on}
vphase1b phase1b 0 dc {vdd*(1-phase1_on)}
vphase2 phase2 0 dc {vdd*phase2_on}
vphase2b phase2b 0 dc {vdd*(1-phase2_on)}
vatest atest 0 dc {vdd*atest_on}
vatestb atestb 0 dc {vdd*(1-atest_on)}

* loop test signal, differential
vtestp testp 0 dc 0 ac 0.5
vtestm testm 0 dc 0 ac -0.5

xota gatep gatem outp outm cmfb1 cmfb2 phase1 phase1b phase2 phase2b vbn vcn vcp vbp vbl vrep vcmr vdd 0 legrim_ota2

* loop break at the gates, summing nodes held at vcmx with a weak dc-only balance of the outputs
lgatep sump gatep 1e12
cgatep testp gatep 1u
lsump sumdcp sump 1e12
bsump sumdcp 0 v=v(vcmx)-(v(outp)-v(outm))/100
lgatem summ gatem 1e12
cgatem testm gatem 1u
lsumm sumdcm summ 1e12
bsumm sumdcm 0 v=v(vcmx)+(v(outp)-v(outm))/100

* input capacitance copy
etail tailcopy 0 xota.tail 0 1
ecascp casccopyp 0 xota.cascp 0 1
xdummyp casccopyp sump tailcopy 0 sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
ecascm casccopym 0 xota.cascm 0 1
xdummym casccopym summ tailcopy 0 sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9

* cmfb sense nodes get their dc from the settled charge balance
lcmfb1 cmfbdc1 cmfb1 1e12
bcmfb1 cmfbdc1 0 v=v(vbp)+(v(xota.s1p)+v(xota.s1m))/2-v(vrep)
lcmfb2 cmfbdc2 cmfb2 1e12
bcmfb2 cmfbdc2 0 v=v(vbl)+(v(outp)+v(outm))/2-v(vcmr)

* integrator capacitors and switches
xcsp1 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip1 sump outm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip2 sump outm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 sump outm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 sump outm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswtop2pn topp phase2 sump 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2pp topp phase2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1pn topp phase1 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1pp topp phase1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2pn bottomp phase2 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2pp bottomp phase2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1pn bottomp phase1 inp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1pp bottomp phase1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottomp bottomp 0 50f
cwcip outm 0 100f
cwsump sump 0 50f
cwtopp topp 0 50f
cwoutp outp 0 50f
xcsm1 topm bottomm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsm2 topm bottomm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcim1 summ outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcim2 summ outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcim3 summ outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcim4 summ outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswtop2mn topm phase2 summ 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2mp topm phase2b summ vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1mn topm phase1 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1mp topm phase1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2mn bottomm phase2 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2mp bottomm phase2b vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1mn bottomm phase1 inn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1mp bottomm phase1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottomm bottomm 0 50f
cwcim outp 0 100f
cwsumm summ 0 50f
cwtopm topm 0 50f
cwoutm outm 0 50f
xswresetsumn sump 0 summ 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetsump sump vdd summ vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswresetoutn outp 0 outm 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetoutp outp vdd outm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* next-stage load
xswloadpn outp phase2 loadp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswloadpp outp phase2b loadp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xloadp loadp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xswloadmn outm phase2 loadm 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswloadmp outm phase2b loadm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xloadm loadm 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* plates that float while frozen get 1 tohm to the level they held, or the op does not converge
rfloat1 xota.top1p vrep 1e12
rfloat2 xota.top1m vrep 1e12
rfloat3 xota.bottom1p vbp 1e12
rfloat4 xota.bottom1m vbp 1e12
rfloat5 xota.top2p vcmr 1e12
rfloat6 xota.top2m vcmr 1e12
rfloat7 xota.bottom2p vbl 1e12
rfloat8 xota.bottom2m vbl 1e12
rfloat9 topp vcmx 1e12
rfloat10 topm vcmx 1e12
rfloat11 bottomp vcmr 1e12
rfloat12 bottomm vcmr 1e12
rfloat13 loadp vcmr 1e12
rfloat14 loadm vcmr 1e12

.control

* phase 2 first, its operating point gives the printed headroom
alterparam phase1_on = 0
alterparam phase2_on = 1
alterparam atest_on = 0
reset
op
let s1cm = (v(xota.s1p) + v(xota.s1m)) / 2
echo "stage1_cm_v = $&s1cm"
let outcm = (v(outp) + v(outm)) / 2
echo "output_cm_v = $&outcm"
let s1diff = v(xota.s1p) - v(xota.s1m)
echo "stage1_offset_v = $&s1diff"
let margin = abs(@m.xota.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xtail.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_tail_v = $&margin"
let margin = abs(@m.xota.xinp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xinp.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_inp_v = $&margin"
let margin = abs(@m.xota.xinm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xinm.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_inm_v = $&margin"
let margin = abs(@m.xota.xncascp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xncascp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ncascp_v = $&margin"
let margin = abs(@m.xota.xncascm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xncascm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ncascm_v = $&margin"
let margin = abs(@m.xota.xpcascp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpcascp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_pcascp_v = $&margin"
let margin = abs(@m.xota.xpcascm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xpcascm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_pcascm_v = $&margin"
let margin = abs(@m.xota.xloadp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xloadp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_loadp_v = $&margin"
let margin = abs(@m.xota.xloadm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xloadm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_loadm_v = $&margin"
let margin = abs(@m.xota.xdrivep.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xdrivep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_drivep_v = $&margin"
let margin = abs(@m.xota.xdrivem.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xdrivem.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_drivem_v = $&margin"
let margin = abs(@m.xota.xsinkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsinkp.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_sinkp_v = $&margin"
let margin = abs(@m.xota.xsinkm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xsinkm.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_sinkm_v = $&margin"

* phase2 network
alterparam phase1_on = 0
alterparam phase2_on = 1
alterparam atest_on = 0
reset
ac dec 40 1 10g
let vsum = v(sump) - v(summ)
let vgate = v(gatep) - v(gatem)
let vout = v(outp) - v(outm)
wrdata ota2_phase2.txt vsum vgate vout

* phase1 network
alterparam phase1_on = 1
alterparam phase2_on = 0
alterparam atest_on = 0
reset
ac dec 40 1 10g
let vsum = v(sump) - v(summ)
let vgate = v(gatep) - v(gatem)
let vout = v(outp) - v(outm)
wrdata ota2_phase1.txt vsum vgate vout

* frozen network
alterparam phase1_on = 0
alterparam phase2_on = 0
alterparam atest_on = 1
reset
ac dec 40 1 10g
let vsum = v(sump) - v(summ)
let vgate = v(gatep) - v(gatem)
let vout = v(outp) - v(outm)
wrdata ota2_frozen.txt vsum vgate vout
.endc

.end
