.subckt legrim_bias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd vss

* reference diode and sinks
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ two fingers of the ota1 tail, 10 ua
xfilter ibias vbn vss sky130_fd_pr__res_high_po_1p41 l=40  $ about 10 kohm with the decoupling capacitor filters the input
xdecapbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pf
* the load replica's sink works at about the tail's own vds, so cmfb1 settles on vbp.
* with its drain on vbp it carried more than a tail finger and set stage 1 13 mv high at ff 85 c.
xsinkbp tailbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one tail finger, 5 ua
xsinkcascbp vbp vbn tailbp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt on vbn leaves about the tail's vds under it
xsinkcp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one tail finger, 5 ua
xsinkrep vrep vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one tail finger, 5 ua

* pmos load and cascode replicas
xloadbp loadbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one finger of the stage 1 load, 5 ua
xcascbp vbp vcp loadbp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one finger of the stage 1 cascode
* a triode device under the cascode gate sets the load vds, so it follows the transistors.
* a poly drop moved it by 90 mv over the resistor corners, more than the 75 mv window at ff.
xdropcp sourcecp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=3 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ w/l 1.6 centres the load and cascode margins at fast_hot
xdiodecp vcp vcp sourcecp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one finger of the stage 1 cascode

* second-stage replica
xreplica vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the ota1 driver, 5 ua

* pmos sources
xloadcn loadcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one load finger, 5 ua
xcasccn vcn vcp loadcn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.75 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ one cascode finger
xloadcmx loadcmx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ two load fingers, 10 ua
xcasccmx vcmx vcp loadcmx vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16  $ two cascode fingers

* nmos replicas
* the sink replica is fed by a second driver replica at the driver's own vds, so the sinks match the drivers
xreplicabl vbl vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the ota1 driver
xdiodebl vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1/16 of the ota1 second-stage sink
xdropcn sourcecn vss vss sky130_fd_pr__res_high_po_0p69 l=254  $ 120 kohm, tail plus input vds near 0.6 v
xdiodecn vcn vcn sourcecn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one finger of the ota1 cascode
xdropcmx sourcecmx vss vss sky130_fd_pr__res_high_po_0p69 l=63  $ 30 kohm, tail vds near 0.3 v
xdiodecmx vcmx vcmx sourcecmx vss sky130_fd_pr__nfet_01v8 w=20 l=3 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ two fingers of the ota1 input device

* common-mode reference
xupper vrefp vcmr vss sky130_fd_pr__res_high_po_0p69 l=420  $ about 200 kohm a side, 2 ua from the references
xlower vcmr vrefn vss sky130_fd_pr__res_high_po_0p69 l=420

* decoupling, bottom plates on a supply so their parasitic needs no wire load
xdecapcmx1 vcmx vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pf each, holds vcmx while the sampling top plates are switched onto it
xdecapcmx2 vcmx vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdecapcmr vcmr vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pf
xdecapbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pf against the cmfb refresh charge
xdecapbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pf against the cmfb refresh charge
xdecaprep vrep vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pf against the cmfb refresh charge

.ends legrim_bias
