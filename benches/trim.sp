legrim first integrator in cal, drift reads for the trim search and the residual
* legrim/trim_bench.py includes the models and netlist, runs this deck in ngspice's pipe mode,
* reads atest at each freeze and sets the trim code between reads

.param period=390.625n
.param hold=8
.param slot=45
.param vdd_start=1.8
.param vdd_step=1.8
.param step_slot=1000
.param gate_offset=0

* supply ramp, stepped at the start of one slot's reset
vsupply supply 0 pwl(0 0 1u {vdd_start} {(hold + step_slot*slot)*period} {vdd_start}
+ {(hold + step_slot*slot)*period + 1u} {vdd_step})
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

* one read a slot: 8 reset cycles, release, one cycle, a 2-cycle freeze, 32 cycles, a 2-cycle freeze
* reset is also held through the power-up hold before the first slot
vreset reset_unit 0 pulse(1 0 {period/4 + (hold + 8)*period} 2n 2n {(slot - 8)*period - 2n} {slot*period})
breset reset_source 0 v = v(reset_unit)*v(supply)
rreset reset_source rst 100
vfreeze1 freeze1_unit 0 pulse(0 1 {period/4 + (hold + 9)*period + 40n} 2n 2n {2*period - 2n} {slot*period})
vfreeze2 freeze2_unit 0 pulse(0 1 {period/4 + (hold + 43)*period + 40n} 2n 2n {2*period - 42n} {slot*period})
benable enable_source 0 v = (1 - v(freeze1_unit))*(1 - v(freeze2_unit))*v(supply)
renable enable_source en 100
bcal cal_source 0 v = v(supply)
rcal cal_source cal 100

* dout held low, the dac is off in cal
vdout dout_source 0 0
rdout dout_source dout 100
bdoutb doutb_source 0 v = v(supply)
rdoutb doutb_source doutb 100

* trim code, each bit a unit level that the search alters between reads
vtrim0 trim0_unit 0 dc 0
btrim0 trim0_source 0 v = v(trim0_unit)*v(supply)
rtrim0 trim0_source trim0 100
vtrim1 trim1_unit 0 dc 0
btrim1 trim1_source 0 v = v(trim1_unit)*v(supply)
rtrim1 trim1_source trim1 100
vtrim2 trim2_unit 0 dc 0
btrim2 trim2_source 0 v = v(trim2_unit)*v(supply)
rtrim2 trim2_source trim2 100
vtrim3 trim3_unit 0 dc 0
btrim3 trim3_source 0 v = v(trim3_unit)*v(supply)
rtrim3 trim3_source trim3 100
vtrim4 trim4_unit 0 dc 0
btrim4 trim4_source 0 v = v(trim4_unit)*v(supply)
rtrim4 trim4_source trim4 100
vtrim5 trim5_unit 0 dc 0
btrim5 trim5_source 0 v = v(trim5_unit)*v(supply)
rtrim5 trim5_source trim5 100

* tester probe on the atest pins
catestp atestp 0 10p
catestn atestn 0 10p

xbias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd 0 legrim_bias
xclkgen clk en p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 legrim_clkgen
xint1 inp inn o1p o1m sum1p sum1m gate1p gate1m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep
+ p1 p1b p1d p1db p2 p2b p2d p2db dout doutb rst cal trim0 trim1 trim2 trim3 trim4 trim5 atestp atestn vdd 0 legrim_int1

* summing nodes joined to the amplifier's gates, with an offset only in a known-answer case
vjoinp sum1p gate1p dc {gate_offset}
vjoinm sum1m gate1m dc 0

* second integrator's input network as the load
xload o1p o1m vrefp vrefn vcmx p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2_input_load
cstrobe strobe 0 20f

.end
