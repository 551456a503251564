legrim atest read window, first integrator in cal frozen for 100 us after one cycle of drift
.include circuits/legrim_int1.spice
.include benches/loads.spice

.param period=390.625n
.param hold=16
.param freeze=100u

* supply ramp
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 1n

* inputs shorted at the common mode
vinput source 0 0.8
rinp source inp 50
rinn source inn 50

* references and bias
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp vrefp 10
rrefn refn vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p
ibias supply ibias 10u
ribias supply ibias 5meg

* clock with 1 ns edges from a 50 ohm driver, following the supply
vclock clock_unit 0 pulse(0 1 {period/4} 1n 1n {period/2 - 1n} {period})
bclock clock_source 0 v = v(clock_unit)*v(supply)
rclock clock_source clk 50

* reset through the power-up hold, release, one cycle, then the long freeze
vreset reset_unit 0 pwl(0 1 {period/4 + hold*period} 1 {period/4 + hold*period + 2n} 0)
breset reset_source 0 v = v(reset_unit)*v(supply)
rreset reset_source rst 100
vfreeze freeze_unit 0 pwl(0 0 {period/4 + (hold + 1)*period + 40n} 0 {period/4 + (hold + 1)*period + 42n} 1
+ {period/4 + (hold + 1)*period + 40n + freeze} 1 {period/4 + (hold + 1)*period + 42n + freeze} 0)
benable enable_source 0 v = (1 - v(freeze_unit))*v(supply)
renable enable_source en 100
bcal cal_source 0 v = v(supply)
rcal cal_source cal 100

* dout held low, trim code 0
vdout dout_source 0 0
rdout dout_source dout 100
bdoutb doutb_source 0 v = v(supply)
rdoutb doutb_source doutb 100
vtrim trim_source 0 0
rtrim0 trim_source trim0 100
rtrim1 trim_source trim1 100
rtrim2 trim_source trim2 100
rtrim3 trim_source trim3 100
rtrim4 trim_source trim4 100
rtrim5 trim_source trim5 100

* tester probe on the atest pins
catestp atestp 0 10p
catestn atestn 0 10p

xbias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd 0 legrim_bias
xclkgen clk en p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 legrim_clkgen
xint1 inp inn o1p o1m sum1p sum1m sum1p sum1m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst cal trim0 trim1 trim2 trim3 trim4 trim5 atestp atestn vdd 0 legrim_int1

* second integrator's input network as the load
xload o1p o1m vrefp vrefn vcmx p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_input_load
cstrobe strobe 0 20f

.control
save v(atestp) v(atestn) v(clk) v(en)
* the leak is tens of microvolts, so the solver runs at reltol 1e-4
option reltol=1e-4
* the phases are held through the freeze, so a 50 ns step resolves the leak
let tstop = 390.625e-9/4 + 17*390.625e-9 + 100e-6 + 1e-6
tran 2n $&tstop 0 50n uic
wrdata atest.txt v(atestp) v(atestn) v(en)

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc
.end
