.subckt legrim_ota1 inp inm outp outm cmfb1 cmfb2 p1 p1b p2 p2b vbn vcn vcp vbp vbl vrep vcmr vdd vss

* tail and input pair
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6  $ 10 times the bias diode, 100 ua
xinp cascp inp tail vss sky130_fd_pr__nfet_01v8 w=100 l=3 nf=10 ad=29 as=29 pd=205.8 ps=205.8  $ 300 um2 for flicker noise
xinm cascm inm tail vss sky130_fd_pr__nfet_01v8 w=100 l=3 nf=10 ad=29 as=29 pd=205.8 ps=205.8  $ 300 um2 for flicker noise

* cascodes and loads
xncascp s1p vcn cascp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8  $ lvt keeps vcn low, 2 um fingers as its bias replica
xncascm s1m vcn cascm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8  $ lvt keeps vcn low, 2 um fingers as its bias replica
xpcascp s1p vcp loadp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.75 nf=10 ad=34.8 as=34.8 pd=245.8 ps=245.8  $ 0.75 um gate for gm ro, wide for a low vdsat at fast_hot
xpcascm s1m vcp loadm vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.75 nf=10 ad=34.8 as=34.8 pd=245.8 ps=245.8  $ 0.75 um gate for gm ro, wide for a low vdsat at fast_hot
xloadp loadp cmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8  $ short gate keeps the cmfb node light, wide for a low vdsat
xloadm loadm cmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8  $ short gate keeps the cmfb node light, wide for a low vdsat

* second stages
xdrivep outp s1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92  $ 120 ua at the replica density, gm for the phase margin, 1 um fingers as its replica
xdrivem outm s1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=24 ad=6.96 as=6.96 pd=61.92 ps=61.92  $ 120 ua at the replica density, gm for the phase margin, 1 um fingers as its replica
xsinkp outp cmfb2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92  $ 24 times the vbl diode, 2 um fingers as its bias replica
xsinkm outm cmfb2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92  $ 24 times the vbl diode, 2 um fingers as its bias replica

* ahuja compensation
xccp cascp outp sky130_fd_pr__cap_mim_m3_1 w=47.28 l=47.28  $ 4.5 pf, a unity-gain frequency of 15 to 20 mhz with the input pair gm
xccm cascm outm sky130_fd_pr__cap_mim_m3_1 w=47.28 l=47.28  $ 4.5 pf, a unity-gain frequency of 15 to 20 mhz with the input pair gm

* stage 1 damping
* The loop through the ahuja capacitors, the cascodes and the second stages rings near 150 mhz,
* where the amplifier's gain is about gm1/gm of the cascode whatever the capacitors. Undamped it
* left 2 to 5 dB of gain margin and half as much again of sampled noise. A series rc across the
* stage 1 outputs damps the ring, and its 6 ns keeps the doublet well above the loop's unity-gain frequency.
xsnubrp s1p snubp vss sky130_fd_pr__res_high_po_0p69 l=11.7  $ 6 kohm, 12 kohm across the outputs
xsnubcp snubp snubm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03  $ 0.25 pf, mirrored with the next, so each side sees one bottom plate
xsnubcm snubm snubp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03  $ 0.25 pf
xsnubrm snubm s1m vss sky130_fd_pr__res_high_po_0p69 l=11.7  $ 6 kohm

* stage 1 cmfb
* the load gates are kept small so that the refresh capacitors correct about a fifth of the error each cycle
xsense1p s1p cmfb1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 ff, small against the stage 1 output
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
xsense2p outp cmfb2 sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46  $ 225 ff, keeps the sense ratio with the wider sinks
xsense2m outm cmfb2 sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46
xrefresh2p top2p bottom2p sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46  $ equal to the sense capacitor
xrefresh2m top2m bottom2m sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46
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

.ends legrim_ota1
