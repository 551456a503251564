* legrim_ota1 in-band input noise estimate, phase-2 network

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

* one gate driven and the other at ac ground, so the input source sees the differential gain
vtestp testp 0 dc 0 ac 1
vtestm testm 0 dc 0

xota gatep gatem outp outm cmfb1 cmfb2 phase1 phase1b phase2 phase2b vbn vcn vcp vbp vbl vrep vcmr vdd 0 legrim_ota1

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
xdummyp casccopyp sump tailcopy 0 sky130_fd_pr__nfet_01v8 w=100 l=3 nf=10 ad=29 as=29 pd=205.8 ps=205.8
ecascm casccopym 0 xota.cascm 0 1
xdummym casccopym summ tailcopy 0 sky130_fd_pr__nfet_01v8 w=100 l=3 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* cmfb sense nodes get their dc from the settled charge balance
lcmfb1 cmfbdc1 cmfb1 1e12
bcmfb1 cmfbdc1 0 v=v(vbp)+(v(xota.s1p)+v(xota.s1m))/2-v(vrep)
lcmfb2 cmfbdc2 cmfb2 1e12
bcmfb2 cmfbdc2 0 v=v(vbl)+(v(outp)+v(outm))/2-v(vcmr)

* integrator capacitors and switches
xcsp1 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp2 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp3 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp4 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip1 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip2 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip3 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip4 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip5 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip6 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip7 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip8 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip9 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip10 sump outm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xswtop2pn topp phase2 sump 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2pp topp phase2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1pn topp phase1 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1pp topp phase1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2pn bottomp phase2 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2pp bottomp phase2b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1pn bottomp phase1 inp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1pp bottomp phase1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottomp bottomp 0 200f
cwcip outm 0 500f
cwsump sump 0 50f
cwtopp topp 0 50f
cwoutp outp 0 50f
xcsm1 topm bottomm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsm2 topm bottomm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsm3 topm bottomm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsm4 topm bottomm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim1 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim2 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim3 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim4 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim5 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim6 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim7 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim8 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim9 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcim10 summ outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xswtop2mn topm phase2 summ 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2mp topm phase2b summ vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1mn topm phase1 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1mp topm phase1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2mn bottomm phase2 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2mp bottomm phase2b vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1mn bottomm phase1 inn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1mp bottomm phase1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottomm bottomm 0 200f
cwcim outp 0 500f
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
xloadp loadp 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xswnextpn outp phase1 nextbottomp 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xswnextpp outp phase1b nextbottomp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xcnextp1 nexttopp nextbottomp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xswnexttoppn nexttopp phase1 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xswnexttoppp nexttopp phase1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswloadmn outm phase2 loadm 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswloadmp outm phase2b loadm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xloadm loadm 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xswnextmn outm phase1 nextbottomm 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xswnextmp outm phase1b nextbottomm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xcnextm1 nexttopm nextbottomm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xswnexttopmn nexttopm phase1 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xswnexttopmp nexttopm phase1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32

* atest path, closed while frozen
xswatestpn outp atest atestp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswatestpp outp atestb atestp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xratestp atestp pinp 0 sky130_fd_pr__res_high_po_0p69 l=42
cpinp pinp 0 10p
xswatestmn outm atest atestm 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswatestmp outm atestb atestm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xratestm atestm pinm 0 sky130_fd_pr__res_high_po_0p69 l=42
cpinm pinm 0 10p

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
rfloat15 nexttopp vcmx 1e12
rfloat16 nexttopm vcmx 1e12
rfloat17 nextbottomp vcmr 1e12
rfloat18 nextbottomm vcmr 1e12

* sampling capacitor probe, four units as cs1
xcsprobe1 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsprobe2 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsprobe3 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsprobe4 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
vprobe probe 0 dc 0 ac 1

.control
alterparam phase1_on = 0
alterparam phase2_on = 1
alterparam atest_on = 0
reset
ac dec 40 1 10g
let vsum = v(sump) - v(summ)
let vgate = v(gatep) - v(gatem)
let vout = v(outp) - v(outm)
wrdata noise_loop.txt vsum vgate vout
let csvalue = mag(i(vprobe)) / (2 * pi * frequency)
meas ac cs1_f find csvalue at=1e6
echo "noise_cs1_f = $&cs1_f"

* keep the default solver, klu breaks .noise
noise v(outp, outm) vtestp dec 40 20 10k
let inband = noise2.inoise_total
echo "noise_ota_inband_vrms = $&inband"
noise v(outp, outm) vtestp lin 2 1k 1meg
let flicker = noise3.inoise_spectrum[0]
let white = noise3.inoise_spectrum[1]
echo "noise_ota_1khz_vrthz = $&flicker"
echo "noise_ota_white_vrthz = $&white"
echo "noise_top_parasitic_f = 50e-15"
.endc

.end
