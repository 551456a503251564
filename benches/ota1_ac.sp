legrim_ota1 loop gain in the first integrator's own networks
.include circuits/legrim_int1.spice
.include circuits/legrim_bias.spice
.include benches/loads.spice

.param xcm=0.8
.param phase1_on=0 phase2_on=1 frozen_on=0

* supplies, references and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp vrefp 10
rrefn refn vrefn 10
ibias vdd ibias 10u
ribias vdd ibias 5meg
xbias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd 0 legrim_bias

* input at its common mode through the source impedance
vinp inputp 0 {xcm}
vinn inputn 0 {xcm}
rinp inputp inp 50
rinn inputn inn 50

* static phases, set for each network
vphase1 phase1_source 0 {vdd*phase1_on}
rphase1 phase1_source p1 100
vphase1b phase1b_source 0 {vdd*(1-phase1_on)}
rphase1b phase1b_source p1b 100
vphase1d phase1d_source 0 {vdd*phase1_on}
rphase1d phase1d_source p1d 100
vphase1db phase1db_source 0 {vdd*(1-phase1_on)}
rphase1db phase1db_source p1db 100
vphase2 phase2_source 0 {vdd*phase2_on}
rphase2 phase2_source p2 100
vphase2b phase2b_source 0 {vdd*(1-phase2_on)}
rphase2b phase2b_source p2b 100
vphase2d phase2d_source 0 {vdd*phase2_on}
rphase2d phase2d_source p2d 100
vphase2db phase2db_source 0 {vdd*(1-phase2_on)}
rphase2db phase2db_source p2db 100

xint1 inp inn outp outm sump summ gatep gatem vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst cal trim0 trim1 trim2 trim3 trim4 trim5 atestp atestn vdd 0 legrim_int1

* next stage
xload outp outm vrefp vrefn vcmx p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_input_load

* tester probe on the atest pins, reached in the frozen network
catestp atestp 0 10p
catestn atestn 0 10p

* control pins, trim code 0 and dout low
vrst rst_source 0 0
rrst rst_source rst 100
vdout dout_source 0 0
rdout dout_source dout 100
vdoutb doutb_source 0 {vdd}
rdoutb doutb_source doutb 100
vcal cal_source 0 {vdd*frozen_on}
rcal cal_source cal 100
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 100
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 100
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 100
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 100
vtrim4 trim4_source 0 0
rtrim4 trim4_source trim4 100
vtrim5 trim5_source 0 0
rtrim5 trim5_source trim5 100

* loop broken between the summing nodes and the gates
* the inductors give each gate its dc from its summing node, the capacitors bring the test signal
vtestp testp 0 dc 0 ac 0.5
vtestm testm 0 dc 0 ac -0.5
lbreakp sump gatep 1e15
cbreakp testp gatep 1
lbreakm summ gatem 1e15
cbreakm testm gatem 1
xcopy sump summ vbn vdd 0 ota1_gate_copy

* differential dc loop
* the summing nodes reach the outputs only through capacitors, so a dc-only path holds each where
* cs1's charge balance puts it, vcmx less the input's departure from 0.8 v, less a hundredth of the
* differential output, and offset cannot rail the outputs
rsump sumdcp sumdrp 10meg
lsump sumdrp sump 1e15
bsump sumdcp 0 v=v(vcmx)-(xcm-0.8)-(v(outp)-v(outm)-v(swing))/100
rsumm sumdcm sumdrm 10meg
lsumm sumdrm summ 1e15
bsumm sumdcm 0 v=v(vcmx)-(xcm-0.8)+(v(outp)-v(outm)-v(swing))/100
* the dc loop holds the differential output near v(swing), which only the swing sweep moves
vswing swing 0 0

* cmfb sense nodes get their dc from the settled charge balance
lcmfb1 cmfbdc1 xint1.cmfb1 1e15
bcmfb1 cmfbdc1 0 v=v(vbp)+(v(xint1.xota.s1p)+v(xint1.xota.s1m))/2-v(vrep)
lcmfb2 cmfbdc2 xint1.cmfb2 1e15
bcmfb2 cmfbdc2 0 v=v(vbl)+(v(outp)+v(outm))/2-v(vcmr)

* plates that a static network leaves floating
.option rshunt=1e12

* the operating point has a false solution with vcmx below ground, where the top-plate switches
* conduct into the summing nodes' dc path. The 10 Mohm in that path cannot carry the vcmx branch's
* current, so the false solution cannot hold, and the solver starts from vcmx near its level.
.nodeset v(vcmx)=1

.control

* phase-2 operating point, headroom and differential output
alterparam phase1_on = 0
alterparam phase2_on = 1
alterparam frozen_on = 0
reset
op
let s1cm = (v(xint1.xota.s1p) + v(xint1.xota.s1m)) / 2
echo "stage1_cm_v = $&s1cm"
let outcm = (v(outp) + v(outm)) / 2
echo "output_cm_v = $&outcm"
let outdiff = v(outp) - v(outm)
echo "output_offset_v = $&outdiff"
let s1diff = v(xint1.xota.s1p) - v(xint1.xota.s1m)
echo "stage1_offset_v = $&s1diff"
* stack devices are found by their connections, as extraction renames them
show m : vds vdsat

* phase-2 network
alterparam phase1_on = 0
alterparam phase2_on = 1
alterparam frozen_on = 0
reset
ac dec 40 10 10g
let vsum = v(sump) - v(summ)
let vgate = v(gatep) - v(gatem)
let vout = v(outp) - v(outm)
wrdata ota1_phase2.txt vsum vgate vout
* phase-1 network
alterparam phase1_on = 1
alterparam phase2_on = 0
alterparam frozen_on = 0
reset
ac dec 40 10 10g
let vsum = v(sump) - v(summ)
let vgate = v(gatep) - v(gatem)
let vout = v(outp) - v(outm)
wrdata ota1_phase1.txt vsum vgate vout
* frozen network
alterparam phase1_on = 0
alterparam phase2_on = 0
alterparam frozen_on = 1
reset
ac dec 40 10 10g
let vsum = v(sump) - v(summ)
let vgate = v(gatep) - v(gatem)
let vout = v(outp) - v(outm)
wrdata ota1_frozen.txt vsum vgate vout

* output swing, the dc loop stepped across the differential output
alterparam phase1_on = 0
alterparam phase2_on = 1
alterparam frozen_on = 0
reset
dc vswing -2.4 2.4 0.02
let vgate = v(gatep) - v(gatem)
let vout = v(outp) - v(outm)
wrdata ota1_swing.txt vgate vout

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc

.end
