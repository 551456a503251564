.subckt legrim_ota2 inp inm outp outm cmfb1 cmfb2 p1 p1b p2 p2b vbn vcn vcp vbp vbl vrep vcmr vdd vss

* tail and input pair
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8  $ 5 times the bias diode, 50 ua
xinp cascp inp tail vss sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ 150 um2 for flicker noise
xinm cascm inm tail vss sky130_fd_pr__nfet_01v8 w=50 l=3 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ 150 um2 for flicker noise

* cascodes and loads
xncascp s1p vcn cascp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9  $ lvt keeps vcn low, 2 um fingers as its bias replica
xncascm s1m vcn cascm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9  $ lvt keeps vcn low, 2 um fingers as its bias replica
xpcascp s1p vcp loadp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9  $ fingers of the bias replica, 12/0.75 um
xpcascm s1m vcp loadm vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.75 nf=5 ad=17.4 as=17.4 pd=122.9 ps=122.9  $ fingers of the bias replica, 12/0.75 um
xloadp loadp cmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9  $ short gate keeps the cmfb node light, wide for a low vdsat
xloadm loadm cmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9  $ short gate keeps the cmfb node light, wide for a low vdsat

* second stages
xdrivep outp s1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ 0.3 v overdrive at 40 ua leaves the pmos stack room at fast_hot, 1 um fingers as its replica
xdrivem outm s1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ 0.3 v overdrive at 40 ua leaves the pmos stack room at fast_hot, 1 um fingers as its replica
xsinkp outp cmfb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ 2 um fingers as its bias replica
xsinkm outm cmfb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64  $ 2 um fingers as its bias replica

* ahuja compensation
xccp cascp outp sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85  $ sets the unity-gain frequency with the input pair gm
xccm cascm outm sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85  $ sets the unity-gain frequency with the input pair gm

* stage 1 cmfb
* the load gates are kept small so that the refresh capacitors correct about a fifth of the error each cycle
xsense1p s1p cmfb1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 ff as in ota1, the smaller loads give a faster refresh
xsense1m s1m cmfb1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xrefresh1p top1p bottom1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ equal to the sense capacitor for a fast refresh
xrefresh1m top1m bottom1m sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* minimum lvt transmission gates keep the charge injected on the cmfb nodes small
xst1pn top1p p1 s1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xst1pp top1p p1b s1p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb1pn bottom1p p1 cmfb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb1pp bottom1p p1b cmfb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt1pn top1p p2 vrep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt1pp top1p p2b vrep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb1pn bottom1p p2 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb1pp bottom1p p2b vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xst1mn top1m p1 s1m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xst1mp top1m p1b s1m vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb1mn bottom1m p1 cmfb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb1mp bottom1m p1b cmfb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt1mn top1m p2 vrep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt1mp top1m p2b vrep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb1mn bottom1m p2 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb1mp bottom1m p2b vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cmfb1 sits near vdd, where the transmission gates' nmos halves barely conduct, so the pmos halves
* release their channel charge onto cmfb1 as phase 1 ends. A dummy gate of each kind takes it back.
xdummy1n cmfb1 p1b cmfb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one switch's size for the charge of both
xdummy1p cmfb1 p1 cmfb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one switch's size for the charge of both

* stage 2 cmfb
xsense2p outp cmfb2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51  $ 150 ff as in ota1, holds the output common mode in phase 2
xsense2m outm cmfb2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xrefresh2p top2p bottom2p sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51  $ equal to the sense capacitor
xrefresh2m top2m bottom2m sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xst2pn top2p p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xst2pp top2p p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2pn bottom2p p1 cmfb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2pp bottom2p p1b cmfb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt2pn top2p p2 vcmr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt2pp top2p p2b vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb2pn bottom2p p2 vbl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb2pp bottom2p p2b vbl vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xst2mn top2m p1 outm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xst2mp top2m p1b outm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2mn bottom2m p1 cmfb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb2mp bottom2m p1b cmfb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt2mn top2m p2 vcmr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt2mp top2m p2b vcmr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb2mn bottom2m p2 vbl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb2mp bottom2m p2b vbl vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, mim bottom plates at 10% of the mim value to vss
cwoutp outp vss 135f
cwoutm outm vss 135f
cwcmfb1 cmfb1 vss 15f
cwcmfb2 cmfb2 vss 25f
cwbottom1p bottom1p vss 5f
cwbottom2p bottom2p vss 15f
cwbottom1m bottom1m vss 5f
cwbottom2m bottom2m vss 15f
cws1p s1p vss 10f
cws1m s1m vss 10f
cwcascp cascp vss 10f
cwcascm cascm vss 10f
cwtail tail vss 10f

.ends legrim_ota2
