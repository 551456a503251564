legrim first integrator, 0.48 V output step and its settling in phase 2
.include circuits/legrim_int1.spice
.include circuits/legrim_int2.spice

.param period=390.625n
.param xin=0.5

* supply ramp with the clock running
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 1n

* x = 0.5 against dout = 0 gives a1 x 1.2 V = 0.48 V in one cycle
vinp sourcep 0 {0.8 + xin*0.4}
vinn sourcen 0 {0.8 - xin*0.4}
rinp sourcep inp 50
rinn sourcen inn 50

* references and bias
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp vrefp 10
rrefn refn vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p
ibias supply ibias 10u
ribias supply ibias 5meg

* clock with 1 ns edges from a 50 ohm driver
vclk clksrc 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clksrc clk 50

* reset held from power-up, released early in the phase 1 of cycle 24
vrst rstsrc 0 pwl(0 {vdd} {period/4 + 24*period + 10n} {vdd} {period/4 + 24*period + 12n} 0)
rrst rstsrc rst 100
ven ensrc 0 pwl(0 0 10n {vdd})
ren ensrc en 100
vcal cal_source 0 0
rcal cal_source cal 100
vdout dout_source 0 0
rdout dout_source dout 100
vdoutb doutb_source 0 {vdd}
rdoutb doutb_source doutb 100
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

xbias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd 0 legrim_bias
xclkgen clk en p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 legrim_clkgen
xint1 inp inn o1p o1m sum1p sum1m sum1p sum1m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep p1 p1b p1d p1db p2 p2b p2d p2db
+ dout doutb rst cal trim0 trim1 trim2 trim3 trim4 trim5 atestp atestn vdd 0 legrim_int1
xint2 o1p o1m o2p o2m sum2p sum2m sum2p sum2m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep p1 p1b p1d p1db p2 p2b p2d p2db
+ dout doutb rst vdd 0 legrim_int2

.option reltol=1e-5 vntol=1e-7 abstol=1e-13
.control
save v(o1p) v(o1m) v(p2) v(inp) v(inn) v(vrefp) v(vrefn)
tran 1n 10u uic
let od = v(o1p) - v(o1m)
meas tran p2start when v(p2)=0.8 rise=1 td=9.48u
meas tran p2end when v(p2)=0.8 fall=1 td=9.48u
meas tran before find od at=9.6u
let t180 = p2start + 180e-9
let tlast = p2end - 1e-9
let tsample = p2start - 10e-9
meas tran at180 find od at=$&t180
meas tran atend find od at=$&tlast
meas tran held find od at=9.97u
meas tran input_p find v(inp) at=$&tsample
meas tran input_n find v(inn) at=$&tsample
meas tran reference_p find v(vrefp) at=$&t180
meas tran reference_n find v(vrefn) at=$&t180

* ideal charge transfer: a1 times the sampled input against the reference that dout low selects
let ideal = 0.4 * ((input_p - input_n) + (reference_p - reference_n))
let step = atend - before
let step180 = at180 - before
let step_error = abs(step180 - ideal) / abs(ideal)
let static_error = abs(step - ideal) / abs(ideal)
let dynamic_error = abs(step180 - step) / abs(ideal)
let held_error = abs(held - atend) / abs(ideal)
let phase = p2end - p2start
let cycles = 10e-6 / 390.625e-9
echo "step_v = $&step"
echo "ideal_step_v = $&ideal"
echo "step_error_180ns = $&step_error"
echo "static_error = $&static_error"
echo "dynamic_error_180ns = $&dynamic_error"
echo "held_error = $&held_error"
echo "phase2_ns = $&phase"
echo "cycles_simulated = $&cycles"

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc
.end
