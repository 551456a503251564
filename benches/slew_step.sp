legrim integrators, feedback step in a static phase 2, output slew of both amplifiers
.include circuits/legrim_int1.spice
.include circuits/legrim_int2.spice
.include circuits/legrim_bias.spice

.param xcm=0.8

* supplies, references and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp vrefp 10
rrefn refn vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p
ibias vdd ibias 10u
ribias vdd ibias 5meg
xbias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd 0 legrim_bias

* input at its common mode through the source impedance
vinp inputp 0 {xcm}
vinn inputn 0 {xcm}
rinp inputp inp 50
rinn inputn inn 50

* phase 2 held
vphase1 phase1_source 0 0
rphase1 phase1_source p1 100
vphase1b phase1b_source 0 {vdd}
rphase1b phase1b_source p1b 100
vphase1d phase1d_source 0 0
rphase1d phase1d_source p1d 100
vphase1db phase1db_source 0 {vdd}
rphase1db phase1db_source p1db 100
vphase2 phase2_source 0 {vdd}
rphase2 phase2_source p2 100
vphase2b phase2b_source 0 0
rphase2b phase2b_source p2b 100
vphase2d phase2d_source 0 {vdd}
rphase2d phase2d_source p2d 100
vphase2db phase2db_source 0 0
rphase2db phase2db_source p2db 100

* the decision flips 20 ns in, so both feedback capacitors swap references
* and each integrator takes a step of twice its full-scale feedback
vdout dout_source 0 pwl(0 0 20n 0 21n {vdd})
rdout dout_source dout 100
vdoutb doutb_source 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rdoutb doutb_source doutb 100

* reset, cal and trim code 0
vrst rst_source 0 0
rrst rst_source rst 100
vcal cal_source 0 0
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
catestp atestp 0 10p
catestn atestn 0 10p

* both loops closed as in legrim_modulator
xint1 inp inn o1p o1m sum1p sum1m sum1p sum1m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst cal trim0 trim1 trim2 trim3 trim4 trim5 atestp atestn vdd 0 legrim_int1
xint2 o1p o1m o2p o2m sum2p sum2m sum2p sum2m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst vdd 0 legrim_int2

* comparator in reset, as in phase 2
xcomparator o2p o2m strobe decision decisionb vdd 0 legrim_comparator
cdecision decision 0 30f
cdecisionb decisionb 0 30f
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 100

* differential dc loops
* the summing nodes reach the outputs only through capacitors, so a dc-only path holds each where
* the charge balance puts it, less a hundredth of the differential output; each path is a
* conductance that is cut off in the first nanosecond, so the transient starts from this operating point
vhold hold 0 pwl(0 1 1n 0)
bsum1p sumdc1p 0 v=v(vcmx)-(xcm-0.8)-(v(o1p)-v(o1m))/100
bsum1pi sumdc1p sum1p i='1e-6*v(hold)*(v(sumdc1p)-v(sum1p))'
bsum1m sumdc1m 0 v=v(vcmx)-(xcm-0.8)+(v(o1p)-v(o1m))/100
bsum1mi sumdc1m sum1m i='1e-6*v(hold)*(v(sumdc1m)-v(sum1m))'
bsum2p sumdc2p 0 v=v(vcmx)-(v(o2p)-v(o2m))/100
bsum2pi sumdc2p sum2p i='1e-6*v(hold)*(v(sumdc2p)-v(sum2p))'
bsum2m sumdc2m 0 v=v(vcmx)+(v(o2p)-v(o2m))/100
bsum2mi sumdc2m sum2m i='1e-6*v(hold)*(v(sumdc2m)-v(sum2m))'

* cmfb sense nodes get their dc from the settled charge balance the same way
bcmfb11 cmfbdc11 0 v=v(vbp)+(v(xint1.xota.s1p)+v(xint1.xota.s1m))/2-v(vrep)
bcmfb11i cmfbdc11 xint1.cmfb1 i='1e-6*v(hold)*(v(cmfbdc11)-v(xint1.cmfb1))'
bcmfb12 cmfbdc12 0 v=v(vbl)+(v(o1p)+v(o1m))/2-v(vcmr)
bcmfb12i cmfbdc12 xint1.cmfb2 i='1e-6*v(hold)*(v(cmfbdc12)-v(xint1.cmfb2))'
bcmfb21 cmfbdc21 0 v=v(vbp)+(v(xint2.xota.s1p)+v(xint2.xota.s1m))/2-v(vrep)
bcmfb21i cmfbdc21 xint2.cmfb1 i='1e-6*v(hold)*(v(cmfbdc21)-v(xint2.cmfb1))'
bcmfb22 cmfbdc22 0 v=v(vbl)+(v(o2p)+v(o2m))/2-v(vcmr)
bcmfb22i cmfbdc22 xint2.cmfb2 i='1e-6*v(hold)*(v(cmfbdc22)-v(xint2.cmfb2))'

* plates that a static network leaves floating
.option rshunt=1e12

* the operating point has a false solution with vcmx below ground
.nodeset v(vcmx)=1

.control
save v(o1p) v(o1m) v(o2p) v(o2m)
tran 0.1n 260n 0 0.5n
let out1 = v(o1p) - v(o1m)
let out2 = v(o2p) - v(o2m)
wrdata slew_step.txt out1 out2
let cycles = 260e-9 / 390.625e-9
echo "cycles_simulated = $&cycles"
.endc

.end
