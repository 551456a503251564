* legrim_ota1 with a deliberate 3 mV offset in series with its inp gate, a trim bench case
.subckt legrim_ota1 inp inm outp outm cmfb1 cmfb2 p1 p1b p2 p2b vbn vcn vcp vbp vbl vrep vcmr vdd vss
voffset gate inp 3m
xcore gate inm outp outm cmfb1 cmfb2 p1 p1b p2 p2b vbn vcn vcp vbp vbl vrep vcmr vdd vss legrim_ota1_core
.ends legrim_ota1
