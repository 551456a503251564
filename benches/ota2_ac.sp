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

* loop test signal, differential
vtestp testp 0 dc 0 ac 0.5
vtestm testm 0 dc 0 ac -0.5

* phase1 network
xphase1 gpxphase1 gmxphase1 outpxphase1 outmxphase1 cmfb1xphase1 cmfb2xphase1 vdd 0 0 vdd vbn vcn vcp vbp vbl vrep vcmr vdd 0 legrim_ota2

* loop break at the gates
lgatepxphase1 sumpxphase1 gpxphase1 1e12
cgatepxphase1 testp gpxphase1 1u
lsumpxphase1 sumdcpxphase1 sumpxphase1 1e12
bsumpxphase1 sumdcpxphase1 0 v=v(vcmx)-(v(outpxphase1)-v(outmxphase1))/2
lgatemxphase1 summxphase1 gmxphase1 1e12
cgatemxphase1 testm gmxphase1 1u
lsummxphase1 sumdcmxphase1 summxphase1 1e12
bsummxphase1 sumdcmxphase1 0 v=v(vcmx)+(v(outpxphase1)-v(outmxphase1))/2

* input capacitance copy
etailxphase1 tailcopyxphase1 0 xphase1.tail 0 1
ecascpxphase1 casccopypxphase1 0 xphase1.cascp 0 1
xdummypxphase1 casccopypxphase1 sumpxphase1 tailcopyxphase1 0 sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
ecascmxphase1 casccopymxphase1 0 xphase1.cascm 0 1
xdummymxphase1 casccopymxphase1 summxphase1 tailcopyxphase1 0 sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9

* cmfb sense nodes get their dc from the settled charge balance
lcmfb1xphase1 cmfbdc1xphase1 cmfb1xphase1 1e12
bcmfb1xphase1 cmfbdc1xphase1 0 v=v(vbp)+(v(xphase1.s1p)+v(xphase1.s1m))/2-v(vrep)
lcmfb2xphase1 cmfbdc2xphase1 cmfb2xphase1 1e12
bcmfb2xphase1 cmfbdc2xphase1 0 v=v(vbl)+(v(outpxphase1)+v(outmxphase1))/2-v(vcmr)

* integrator capacitors and switches
xcspxphase1_1 toppxphase1 bottompxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcspxphase1_2 toppxphase1 bottompxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxphase1_1 sumpxphase1 outmxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxphase1_2 sumpxphase1 outmxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxphase1_3 sumpxphase1 outmxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxphase1_4 sumpxphase1 outmxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswtop2pxphase1n toppxphase1 0 sumpxphase1 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2pxphase1p toppxphase1 vdd sumpxphase1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1pxphase1n toppxphase1 vdd vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1pxphase1p toppxphase1 0 vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2pxphase1n bottompxphase1 0 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2pxphase1p bottompxphase1 vdd vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1pxphase1n bottompxphase1 vdd inp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1pxphase1p bottompxphase1 0 inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottompxphase1 bottompxphase1 0 50f
cwcipxphase1 outmxphase1 0 100f
cwsumpxphase1 sumpxphase1 0 50f
cwtoppxphase1 toppxphase1 0 50f
cwoutpxphase1 outpxphase1 0 50f
xcsmxphase1_1 topmxphase1 bottommxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsmxphase1_2 topmxphase1 bottommxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxphase1_1 summxphase1 outpxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxphase1_2 summxphase1 outpxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxphase1_3 summxphase1 outpxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxphase1_4 summxphase1 outpxphase1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswtop2mxphase1n topmxphase1 0 summxphase1 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2mxphase1p topmxphase1 vdd summxphase1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1mxphase1n topmxphase1 vdd vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1mxphase1p topmxphase1 0 vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2mxphase1n bottommxphase1 0 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2mxphase1p bottommxphase1 vdd vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1mxphase1n bottommxphase1 vdd inn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1mxphase1p bottommxphase1 0 inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottommxphase1 bottommxphase1 0 50f
cwcimxphase1 outpxphase1 0 100f
cwsummxphase1 summxphase1 0 50f
cwtopmxphase1 topmxphase1 0 50f
cwoutmxphase1 outmxphase1 0 50f
xswresetsumxphase1n sumpxphase1 0 summxphase1 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetsumxphase1p sumpxphase1 vdd summxphase1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswresetoutxphase1n outpxphase1 0 outmxphase1 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetoutxphase1p outpxphase1 vdd outmxphase1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* next-stage load

* phase2 network
xphase2 gpxphase2 gmxphase2 outpxphase2 outmxphase2 cmfb1xphase2 cmfb2xphase2 0 vdd vdd 0 vbn vcn vcp vbp vbl vrep vcmr vdd 0 legrim_ota2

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
xdummypxphase2 casccopypxphase2 sumpxphase2 tailcopyxphase2 0 sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
ecascmxphase2 casccopymxphase2 0 xphase2.cascm 0 1
xdummymxphase2 casccopymxphase2 summxphase2 tailcopyxphase2 0 sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9

* cmfb sense nodes get their dc from the settled charge balance
lcmfb1xphase2 cmfbdc1xphase2 cmfb1xphase2 1e12
bcmfb1xphase2 cmfbdc1xphase2 0 v=v(vbp)+(v(xphase2.s1p)+v(xphase2.s1m))/2-v(vrep)
lcmfb2xphase2 cmfbdc2xphase2 cmfb2xphase2 1e12
bcmfb2xphase2 cmfbdc2xphase2 0 v=v(vbl)+(v(outpxphase2)+v(outmxphase2))/2-v(vcmr)

* integrator capacitors and switches
xcspxphase2_1 toppxphase2 bottompxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcspxphase2_2 toppxphase2 bottompxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxphase2_1 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxphase2_2 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxphase2_3 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxphase2_4 sumpxphase2 outmxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswtop2pxphase2n toppxphase2 vdd sumpxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2pxphase2p toppxphase2 0 sumpxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1pxphase2n toppxphase2 0 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1pxphase2p toppxphase2 vdd vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2pxphase2n bottompxphase2 vdd vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2pxphase2p bottompxphase2 0 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1pxphase2n bottompxphase2 0 inp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1pxphase2p bottompxphase2 vdd inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottompxphase2 bottompxphase2 0 50f
cwcipxphase2 outmxphase2 0 100f
cwsumpxphase2 sumpxphase2 0 50f
cwtoppxphase2 toppxphase2 0 50f
cwoutpxphase2 outpxphase2 0 50f
xcsmxphase2_1 topmxphase2 bottommxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsmxphase2_2 topmxphase2 bottommxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxphase2_1 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxphase2_2 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxphase2_3 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxphase2_4 summxphase2 outpxphase2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswtop2mxphase2n topmxphase2 vdd summxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2mxphase2p topmxphase2 0 summxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1mxphase2n topmxphase2 0 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1mxphase2p topmxphase2 vdd vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2mxphase2n bottommxphase2 vdd vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2mxphase2p bottommxphase2 0 vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1mxphase2n bottommxphase2 0 inn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1mxphase2p bottommxphase2 vdd inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottommxphase2 bottommxphase2 0 50f
cwcimxphase2 outpxphase2 0 100f
cwsummxphase2 summxphase2 0 50f
cwtopmxphase2 topmxphase2 0 50f
cwoutmxphase2 outmxphase2 0 50f
xswresetsumxphase2n sumpxphase2 0 summxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetsumxphase2p sumpxphase2 vdd summxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswresetoutxphase2n outpxphase2 0 outmxphase2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetoutxphase2p outpxphase2 vdd outmxphase2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* next-stage load
xloadpxphase2 outpxphase2 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xloadmxphase2 outmxphase2 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* frozen network
xfrozen gpxfrozen gmxfrozen outpxfrozen outmxfrozen cmfb1xfrozen cmfb2xfrozen 0 vdd 0 vdd vbn vcn vcp vbp vbl vrep vcmr vdd 0 legrim_ota2

* loop break at the gates
lgatepxfrozen sumpxfrozen gpxfrozen 1e12
cgatepxfrozen testp gpxfrozen 1u
lsumpxfrozen sumdcpxfrozen sumpxfrozen 1e12
bsumpxfrozen sumdcpxfrozen 0 v=v(vcmx)-(v(outpxfrozen)-v(outmxfrozen))/2
lgatemxfrozen summxfrozen gmxfrozen 1e12
cgatemxfrozen testm gmxfrozen 1u
lsummxfrozen sumdcmxfrozen summxfrozen 1e12
bsummxfrozen sumdcmxfrozen 0 v=v(vcmx)+(v(outpxfrozen)-v(outmxfrozen))/2

* input capacitance copy
etailxfrozen tailcopyxfrozen 0 xfrozen.tail 0 1
ecascpxfrozen casccopypxfrozen 0 xfrozen.cascp 0 1
xdummypxfrozen casccopypxfrozen sumpxfrozen tailcopyxfrozen 0 sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
ecascmxfrozen casccopymxfrozen 0 xfrozen.cascm 0 1
xdummymxfrozen casccopymxfrozen summxfrozen tailcopyxfrozen 0 sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9

* cmfb sense nodes get their dc from the settled charge balance
lcmfb1xfrozen cmfbdc1xfrozen cmfb1xfrozen 1e12
bcmfb1xfrozen cmfbdc1xfrozen 0 v=v(vbp)+(v(xfrozen.s1p)+v(xfrozen.s1m))/2-v(vrep)
lcmfb2xfrozen cmfbdc2xfrozen cmfb2xfrozen 1e12
bcmfb2xfrozen cmfbdc2xfrozen 0 v=v(vbl)+(v(outpxfrozen)+v(outmxfrozen))/2-v(vcmr)

* integrator capacitors and switches
xcspxfrozen_1 toppxfrozen bottompxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcspxfrozen_2 toppxfrozen bottompxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxfrozen_1 sumpxfrozen outmxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxfrozen_2 sumpxfrozen outmxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxfrozen_3 sumpxfrozen outmxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcipxfrozen_4 sumpxfrozen outmxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswtop2pxfrozenn toppxfrozen 0 sumpxfrozen 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2pxfrozenp toppxfrozen vdd sumpxfrozen vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1pxfrozenn toppxfrozen 0 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1pxfrozenp toppxfrozen vdd vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2pxfrozenn bottompxfrozen 0 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2pxfrozenp bottompxfrozen vdd vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1pxfrozenn bottompxfrozen 0 inp 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1pxfrozenp bottompxfrozen vdd inp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottompxfrozen bottompxfrozen 0 50f
cwcipxfrozen outmxfrozen 0 100f
cwsumpxfrozen sumpxfrozen 0 50f
cwtoppxfrozen toppxfrozen 0 50f
cwoutpxfrozen outpxfrozen 0 50f
xcsmxfrozen_1 topmxfrozen bottommxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsmxfrozen_2 topmxfrozen bottommxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxfrozen_1 summxfrozen outpxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxfrozen_2 summxfrozen outpxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxfrozen_3 summxfrozen outpxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcimxfrozen_4 summxfrozen outpxfrozen sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswtop2mxfrozenn topmxfrozen 0 summxfrozen 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop2mxfrozenp topmxfrozen vdd summxfrozen vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswtop1mxfrozenn topmxfrozen 0 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswtop1mxfrozenp topmxfrozen vdd vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom2mxfrozenn bottommxfrozen 0 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom2mxfrozenp bottommxfrozen vdd vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswbottom1mxfrozenn bottommxfrozen 0 inn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswbottom1mxfrozenp bottommxfrozen vdd inn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
cwbottommxfrozen bottommxfrozen 0 50f
cwcimxfrozen outpxfrozen 0 100f
cwsummxfrozen summxfrozen 0 50f
cwtopmxfrozen topmxfrozen 0 50f
cwoutmxfrozen outmxfrozen 0 50f
xswresetsumxfrozenn sumpxfrozen 0 summxfrozen 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetsumxfrozenp sumpxfrozen vdd summxfrozen vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xswresetoutxfrozenn outpxfrozen 0 outmxfrozen 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xswresetoutxfrozenp outpxfrozen vdd outmxfrozen vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64

* next-stage load

* the plates that float while frozen get 1 tohm to the level they held, or the op does not converge
rfloat1xfrozen xfrozen.top1p vrep 1e12
rfloat2xfrozen xfrozen.top1m vrep 1e12
rfloat3xfrozen xfrozen.bottom1p vbp 1e12
rfloat4xfrozen xfrozen.bottom1m vbp 1e12
rfloat5xfrozen xfrozen.top2p vcmr 1e12
rfloat6xfrozen xfrozen.top2m vcmr 1e12
rfloat7xfrozen xfrozen.bottom2p vbl 1e12
rfloat8xfrozen xfrozen.bottom2m vbl 1e12
rfloat9xfrozen toppxfrozen vcmx 1e12
rfloat10xfrozen topmxfrozen vcmx 1e12
rfloat11xfrozen bottompxfrozen vcmr 1e12
rfloat12xfrozen bottommxfrozen vcmr 1e12

.control
op
let s1cm = (v(xphase2.s1p) + v(xphase2.s1m)) / 2
echo "stage1_cm_v = $&s1cm"
let outcm = (v(outpxphase2) + v(outmxphase2)) / 2
echo "output_cm_v = $&outcm"
let supply = -i(vdd)
echo "supply_current_a = $&supply"

* stack headroom in the phase-2 network
let margin = abs(@m.xphase2.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xphase2.xtail.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_tail_v = $&margin"
let margin = abs(@m.xphase2.xinp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xphase2.xinp.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_inp_v = $&margin"
let margin = abs(@m.xphase2.xinm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xphase2.xinm.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_inm_v = $&margin"
let margin = abs(@m.xphase2.xncascp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xphase2.xncascp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ncascp_v = $&margin"
let margin = abs(@m.xphase2.xncascm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xphase2.xncascm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ncascm_v = $&margin"
let margin = abs(@m.xphase2.xpcascp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xphase2.xpcascp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_pcascp_v = $&margin"
let margin = abs(@m.xphase2.xpcascm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xphase2.xpcascm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_pcascm_v = $&margin"
let margin = abs(@m.xphase2.xloadp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xphase2.xloadp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_loadp_v = $&margin"
let margin = abs(@m.xphase2.xloadm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xphase2.xloadm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_loadm_v = $&margin"
let margin = abs(@m.xphase2.xdrivep.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xphase2.xdrivep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_drivep_v = $&margin"
let margin = abs(@m.xphase2.xdrivem.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xphase2.xdrivem.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_drivem_v = $&margin"
let margin = abs(@m.xphase2.xsinkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xphase2.xsinkp.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_sinkp_v = $&margin"
let margin = abs(@m.xphase2.xsinkm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xphase2.xsinkm.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_sinkm_v = $&margin"

ac dec 40 1 10g
let vsum = v(sumpxphase1) - v(summxphase1)
let vgate = v(gpxphase1) - v(gmxphase1)
let vout = v(outpxphase1) - v(outmxphase1)
wrdata ota2_phase1.txt vsum vgate vout
let vsum = v(sumpxphase2) - v(summxphase2)
let vgate = v(gpxphase2) - v(gmxphase2)
let vout = v(outpxphase2) - v(outmxphase2)
wrdata ota2_phase2.txt vsum vgate vout
let vsum = v(sumpxfrozen) - v(summxfrozen)
let vgate = v(gpxfrozen) - v(gmxfrozen)
let vout = v(outpxfrozen) - v(outmxfrozen)
wrdata ota2_frozen.txt vsum vgate vout
.endc

.end
