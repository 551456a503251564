legrim power from the supply, references and bias input while running at x = 0
.include circuits/legrim_modulator.spice
.include circuits/legrim_int1.spice
.include circuits/legrim_int2.spice

.param period = 390.625n
.param ramp = 1u

* supply ramp from a low-impedance regulator
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply supply_decoupled 0.5
csupply supply_decoupled 0 1n
vmeter_vdd supply_decoupled vdd 0

* clock and enable from their own drivers, so that they stay out of the supply current
vlogic logic 0 pwl(0 0 {ramp} {vdd})
vclock unit 0 pulse(0 1 {ramp - 2*period} 1n 1n {period/2 - 1n} {period})
bclock clock_source 0 v = v(unit)*v(logic)
rclock clock_source clk 50
ren logic en 1k

* inputs at x = 0
vinp source_p 0 0.8
vinn source_n 0 0.8
rinp source_p inp 50
rinn source_n inn 50

* references from the chip's reference buffer
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp refp_decoupled 10
rrefn refn refn_decoupled 10
crefp refp_decoupled 0 100p
crefn refn_decoupled 0 100p
vmeter_refp refp_decoupled vrefp 0
vmeter_refn refn_decoupled vrefn 0

* bias current from its own supply, with the output resistance of its mirror
vbias_supply bias_supply 0 pwl(0 0 {ramp} {vdd})
ibias bias_supply ibias 10u
ribias bias_supply ibias 5meg

* control pins low, trim code 0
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

* tester probe on the atest pins, host input on dout
catestp atestp 0 10p
catestn atestn 0 10p
cdout dout 0 20f

xdut inp inn vrefp vrefn clk ibias rst cal en trim0 trim1 trim2 trim3 trim4 trim5 dout atestp atestn vdd 0 legrim_modulator

* power into each pin
* the bias input is charged at the full supply voltage, as its mirror draws it from vdd
bpower_vdd power_vdd 0 v = v(vdd)*i(vmeter_vdd)
bpower_refp power_refp 0 v = v(vrefp)*i(vmeter_refp)
bpower_refn power_refn 0 v = v(vrefn)*i(vmeter_refn)
bpower_bias power_bias 0 v = -v(bias_supply)*i(vbias_supply)

.control
* gear at reltol 5e-4 resolves the comparator's decisions, which the trapezoidal rule inverted in the loop
option method=gear reltol=5e-4
save v(power_vdd) v(power_refp) v(power_refn) v(power_bias)
let period = 390.625e-9
let ramp_end = 1e-6
let skipped = 32
let measured = 64
let window_start = ramp_end + skipped*period
let tstop = window_start + measured*period
tran 1n $&tstop 0 2n uic

meas tran avg_vdd avg v(power_vdd) from=$&window_start to=$&tstop
meas tran avg_refp avg v(power_refp) from=$&window_start to=$&tstop
meas tran avg_refn avg v(power_refn) from=$&window_start to=$&tstop
meas tran avg_bias avg v(power_bias) from=$&window_start to=$&tstop

* a reference that takes power back is counted at its magnitude, as its buffer still burns it
let vdd_mw = avg_vdd*1e3
let refp_mw = abs(avg_refp)*1e3
let refn_mw = abs(avg_refn)*1e3
let bias_mw = avg_bias*1e3
let power_mw = vdd_mw + refp_mw + refn_mw + bias_mw

let cycles = tstop / period
echo "cycles_simulated = $&cycles"
echo "vdd_mw = $&vdd_mw"
echo "refp_mw = $&refp_mw"
echo "refn_mw = $&refn_mw"
echo "bias_mw = $&bias_mw"
echo "power_mw = $&power_mw"

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc

.end
