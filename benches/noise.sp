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

* one gate driven, the other held at ac ground, so the input source sees the differential gain
vtestp testp 0 dc 0 ac 1
vtestm testm 0 dc 0

* phase2 network
xphase2 gpxphase2 gmxphase2 outpxphase2 outmxphase2 cmfb1xphase2 cmfb2xphase2 0 vdd vdd 0 vbn vcn vcp vbp vbl vrep vcmr vdd 0 legrim_ota1

* loop break at the gates
lgatepxphase2 sumpxphase2 gpxphase2 1e12
cgatepxphase2 testp gpxphase2 1u
lsumpxphase2 sumdcpxphase2 sumpxphase2 1e12
bsumpxphase2 sumdcpxphase2 0 v=v(vcmx)-(v(outpxphase2)-v(outmxphase2))/2
lgatemxphase2 summxphase2 gmxphase2 1e12
cgatemxphase2 testm gmxphase2 1u
lsummxphase2 sumdcmxphase2 summxphase2 1e12
bsummxphase2 sumdcmxphase2 0 v=v(vcmx)+(v(outpxphase2)-v(outmxphase2))/2

* input capacitance copy
etailxphase2 tailcopyxphase2 0 xphase2.tail 0 1
ecascpxphase2 casccopypxphase2 0 xphase2.cascp 0 1
xdummypxphase2 casccopypxphase2 sumpxphase2 tailcopyxphase2 0 sky130_fd_pr__nfet_01v8 w=100 l=3 nf=10 ad=29 as=29 pd=205.8 ps=205.8
ecascmxphase2 casccopymxphase2 0 xphase2.cascm 0 1
xdummymxphase2 casccopymxphase2 summxphase2 tailcopyxphase2 0 sky130_fd_pr__nfet_01v8 w=100 l=3 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* cmfb sense nodes get their dc from the settled charge balance
lcmfb1xphase2 cmfbdc1xphase2 cmfb1xphase2 1e12
bcmfb1xphase2 cmfbdc1xphase2 0 v=v(vbp)+(v(xphase2.s1p)+v(xphase2.s1m))/2-v(vrep)
lcmfb2xphase2 cmfbdc2xphase2 cmfb2xphase2 1e12
bcmfb2xphase2 cmfbdc2xphase2 0 v=v(vbl)+(v(outpxphase2)+v(outmxphase2))/2-v(vcmr)

* integrator capacitors and switches
xcspxphase2_1 toppxphase2 bottompxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcspxphase2_2 toppxphase2 bottompxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcspxphase2_3 toppxphase2 bottompxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcspxphase2_4 toppxphase2 bottompxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_1 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_2 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_3 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_4 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_5 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_6 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_7 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_8 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_9 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcipxphase2_10 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xswtop2pxphase2n toppxphase2 vdd sumpxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2pxphase2p toppxphase2 0 sumpxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1pxphase2n toppxphase2 0 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1pxphase2p toppxphase2 vdd vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2pxphase2n bottompxphase2 vdd vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2pxphase2p bottompxphase2 0 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1pxphase2n bottompxphase2 0 inp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1pxphase2p bottompxphase2 vdd inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottompxphase2 bottompxphase2 0 200f
cwcipxphase2 outmxphase2 0 500f
cwsumpxphase2 sumpxphase2 0 50f
cwtoppxphase2 toppxphase2 0 50f
cwoutpxphase2 outpxphase2 0 50f
xcsmxphase2_1 topmxphase2 bottommxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsmxphase2_2 topmxphase2 bottommxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsmxphase2_3 topmxphase2 bottommxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsmxphase2_4 topmxphase2 bottommxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_1 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_2 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_3 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_4 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_5 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_6 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_7 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_8 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_9 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcimxphase2_10 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xswtop2mxphase2n topmxphase2 vdd summxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2mxphase2p topmxphase2 0 summxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1mxphase2n topmxphase2 0 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1mxphase2p topmxphase2 vdd vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2mxphase2n bottommxphase2 vdd vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2mxphase2p bottommxphase2 0 vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1mxphase2n bottommxphase2 0 inn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1mxphase2p bottommxphase2 vdd inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottommxphase2 bottommxphase2 0 200f
cwcimxphase2 outpxphase2 0 500f
cwsummxphase2 summxphase2 0 50f
cwtopmxphase2 topmxphase2 0 50f
cwoutmxphase2 outmxphase2 0 50f
xswresetsumxphase2n sumpxphase2 0 summxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetsumxphase2p sumpxphase2 vdd summxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswresetoutxphase2n outpxphase2 0 outmxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetoutxphase2p outpxphase2 vdd outmxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* next-stage load
xloadpxphase2 outpxphase2 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xloadmxphase2 outmxphase2 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* atest path
xswatestpxphase2n outpxphase2 0 atestpxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswatestpxphase2p outpxphase2 vdd atestpxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xratestpxphase2 atestpxphase2 pinpxphase2 0 sky130_fd_pr__res_high_po_0p69 l=42
cpinpxphase2 pinpxphase2 0 10p
xswatestmxphase2n outmxphase2 0 atestmxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswatestmxphase2p outmxphase2 vdd atestmxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xratestmxphase2 atestmxphase2 pinmxphase2 0 sky130_fd_pr__res_high_po_0p69 l=42
cpinmxphase2 pinmxphase2 0 10p

* sampling capacitor probe, four units as cs1
xcsprobe1 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsprobe2 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsprobe3 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsprobe4 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
vprobe probe 0 dc 0 ac 1

.control
op
ac dec 40 1 10g
let vsum = v(sumpxphase2) - v(summxphase2)
let vgate = v(gpxphase2) - v(gmxphase2)
let vout = v(outpxphase2) - v(outmxphase2)
wrdata noise_loop.txt vsum vgate vout
let csvalue = mag(i(vprobe)) / (2 * pi * frequency)
meas ac cs1_f find csvalue at=1e6
echo "noise_cs1_f = $&cs1_f"

noise v(outpxphase2, outmxphase2) vtestp dec 40 20 10k
let inband = noise2.inoise_total
echo "noise_ota_inband_vrms = $&inband"
noise v(outpxphase2, outmxphase2) vtestp lin 1 1meg 1meg
let white = noise3.inoise_spectrum
echo "noise_ota_white_vrthz = $&white"
echo "noise_top_parasitic_f = 50e-15"
.endc

.end
