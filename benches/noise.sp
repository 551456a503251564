legrim_int1 in-band input noise estimate from the charge on the cs1 top plates
.include circuits/legrim_int1.spice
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

xint1 inp inn outp outm sump summ sump summ vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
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

* differential test current into the top plates, for their capacitance
iplatep 0 xint1.topp dc 0 ac 0.5
iplatem 0 xint1.topn dc 0 ac -0.5

* charge of the top-plate nodes over cs1, differential
* topratio is the nodes' capacitance besides cs1 over cs1, measured in the phase-1 network
.param topratio=0
bcharge charge 0 v=(1+topratio)*(v(xint1.topp)-v(xint1.topn))-(v(xint1.botp)-v(xint1.botn))

* differential dc loop
* the summing nodes reach the outputs only through capacitors, so a dc-only path holds each at vcmx
* less a hundredth of the differential output, and offset cannot rail the outputs
rsump sumdcp sumdrp 10meg
lsump sumdrp sump 1e15
bsump sumdcp 0 v=v(vcmx)-(v(outp)-v(outm))/100
rsumm sumdcm sumdrm 10meg
lsumm sumdrm summ 1e15
bsumm sumdcm 0 v=v(vcmx)+(v(outp)-v(outm))/100

* cmfb sense nodes get their dc from the settled charge balance
lcmfb1 cmfbdc1 xint1.cmfb1 1e15
bcmfb1 cmfbdc1 0 v=v(vbp)+(v(xint1.xota.s1p)+v(xint1.xota.s1m))/2-v(vrep)
lcmfb2 cmfbdc2 xint1.cmfb2 1e15
bcmfb2 cmfbdc2 0 v=v(vbl)+(v(outp)+v(outm))/2-v(vcmr)

* plates that a static network leaves floating
.option rshunt=1e12

* sampling capacitor probe, four units as cs1
xcsprobe1 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsprobe2 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsprobe3 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsprobe4 probe 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
vprobe probe 0 dc 0 ac 1

.control
* keep the default solver, klu breaks .noise

* cs1 and the top-plate nodes' whole capacitance, phase-1 network
* the differential current cancels at vcmx, so its source impedance drops out
alterparam phase1_on = 1
alterparam phase2_on = 0
reset
ac lin 1 1meg 1meg
let csvalue = mag(i(vprobe)) / (2 * pi * frequency)
let topvalue = imag(1 / (v(xint1.topp) - v(xint1.topn))) / (2 * pi * frequency)
let csf = real(csvalue)
let topf = real(topvalue)
let ratio = topf / csf - 1
echo "noise_cs1_f = $&csf"
echo "noise_top_f = $&topf"

* phase-2 charge spectrum, up to where the switches' own time constants have rolled it off
alterparam topratio = $&ratio
alterparam phase1_on = 0
alterparam phase2_on = 1
reset
noise v(charge) iplatep dec 40 20 100g
setplot noise1
wrdata noise_phase2.txt onoise_spectrum

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc

.end
