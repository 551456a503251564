.subckt legrim_modulator inp inn vrefp vrefn clk ibias rst cal en trim0 trim1 trim2 trim3 trim4 trim5 dout atestp atestn vdd vss

* bias and references
xbias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd vss legrim_bias

* phases and switch drivers
xclkgen clk en p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd vss legrim_clkgen

* loop
xint1 inp inn o1p o1m sum1p sum1m sum1p sum1m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst cal
+ trim0 trim1 trim2 trim3 trim4 trim5 atestp atestn vdd vss legrim_int1
xint2 o1p o1m o2p o2m sum2p sum2m sum2p sum2m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst vdd vss legrim_int2
xcomparator o2p o2m strobe dout doutb vdd vss legrim_comparator

* wire loads between blocks
* phase lines run the length of both integrators, about 600 um of met2 each
cw_p1 p1 vss 60f
cw_p1b p1b vss 60f
cw_p1d p1d vss 60f
cw_p1db p1db vss 60f
cw_p2 p2 vss 60f
cw_p2b p2b vss 60f
cw_p2d p2d vss 60f
cw_p2db p2db vss 60f
cw_strobe strobe vss 20f
cw_dout dout vss 30f
cw_doutb doutb vss 30f
cw_o1p o1p vss 20f
cw_o1m o1m vss 20f
cw_o2p o2p vss 15f
cw_o2m o2m vss 15f
* bias lines, about 300 um each
cw_vbn vbn vss 30f
cw_vcn vcn vss 30f
cw_vcp vcp vss 30f
cw_vbp vbp vss 30f
cw_vbl vbl vss 30f
cw_vrep vrep vss 30f
cw_vcmx vcmx vss 40f
cw_vcmr vcmr vss 40f

.ends legrim_modulator
