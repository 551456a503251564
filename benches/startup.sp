legrim start-up, cycles until both amplifiers' common modes settle after a supply ramp
.include circuits/legrim_modulator.spice
.include circuits/legrim_int1.spice
.include circuits/legrim_int2.spice

.param period = 390.625n
.param ramp = 1u

* supply ramp from a low-impedance regulator
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
csupply vdd 0 1n

* clock follows the ramp and runs from the start
* one rising clock edge comes exactly at the end of the ramp
vclock unit 0 pulse(0 1 {ramp - 2*period} 1n 1n {period/2 - 1n} {period})
bclock clock_source 0 v = v(unit)*v(supply)
rclock clock_source clk 50

* inputs at x = 0
vinp source_p 0 0.8
vinn source_n 0 0.8
rinp source_p inp 50
rinn source_n inn 50

* references from the chip's reference buffer
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp vrefp 10
rrefn refn vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p

* bias current with the output resistance of its mirror
ibias supply ibias 10u
ribias supply ibias 5meg

* legrim_ctrl holds rst until the rising clock edge 33 cycles after the ramp
.include benches/ctrl_cosim.spice

* tester probe on the atest pins, host input on dout
catestp atestp 0 10p
catestn atestn 0 10p
cdout dout 0 20f

xdut inp inn vrefp vrefn clk ibias rst cal en trim0 trim1 trim2 trim3 trim4 trim5 dout atestp atestn vdd 0 legrim_modulator

* probed common modes
* the first integrator's inner nodes carry the names of its extraction
bout1 out1 0 v = (v(xdut.o1p) + v(xdut.o1m))/2 - v(xdut.vcmr)
bout2 out2 0 v = (v(xdut.o2p) + v(xdut.o2m))/2 - v(xdut.vcmr)
bstage1 stage1 0 v = (v(xdut.xint1.xota_s1p) + v(xdut.xint1.xota_s1m))/2
bstage2 stage2 0 v = (v(xdut.xint2.xota.s1p) + v(xdut.xint2.xota.s1m))/2
breplica replica 0 v = v(xdut.vrep)

.control
* gear at reltol 5e-4 resolves the comparator's decisions, which the trapezoidal rule inverted in the loop
option method=gear reltol=5e-4
save v(out1) v(out2) v(stage1) v(stage2) v(replica)
let cycles = 40
let period = 390.625e-9
let ramp_end = 1e-6
let tstop = ramp_end + cycles*period
tran 1n $&tstop 0 2n uic

* each cycle is read at the end of both phases, as the output common mode steps between them
let samples = 2*cycles
let error1 = vector(samples)
let error2 = vector(samples)
let level1 = vector(samples)
let level2 = vector(samples)
let k = 0
while k lt samples
  let t = ramp_end + (k + 1)*period/2 - 5e-9
  meas tran sample_out1 find v(out1) at=$&t
  meas tran sample_out2 find v(out2) at=$&t
  meas tran sample_stage1 find v(stage1) at=$&t
  meas tran sample_stage2 find v(stage2) at=$&t
  let error1[k] = abs(sample_out1)
  let error2[k] = abs(sample_out2)
  let level1[k] = sample_stage1
  let level2[k] = sample_stage2
  let k = k + 1
end

* first cycle from which every later sample is within 30 mV
* stage-1 common modes are held to the last cycle's value at the same phase
let last_p1 = samples - 2
let last_p2 = samples - 1
let settled = cycles + 1
let k = last_p2
let holding = 1
while k ge 0
  if holding eq 1
    let reference = k - 2*floor(k/2) + last_p1
    let drift1 = abs(level1[k] - level1[reference])
    let drift2 = abs(level2[k] - level2[reference])
    let worst = max(max(error1[k], error2[k]), max(drift1, drift2))
    if worst le 0.03
      let settled = floor(k/2) + 1
    else
      let holding = 0
      let settled = floor(k/2) + 2
    end
  end
  let k = k - 1
end
if settled gt cycles
  echo "common modes not settled within 40 cycles"
end

meas tran final_replica find v(replica) at=$&tstop
let out1_error_p1_mv = error1[last_p1]*1e3
let out1_error_p2_mv = error1[last_p2]*1e3
let out2_error_p1_mv = error2[last_p1]*1e3
let out2_error_p2_mv = error2[last_p2]*1e3
let stage1_to_replica_mv = (level1[last_p2] - final_replica)*1e3
let stage2_to_replica_mv = (level2[last_p2] - final_replica)*1e3

let simulated = tstop / period
echo "cycles_simulated = $&simulated"
echo "settle_cycles = $&settled"
echo "out1_error_p1_mv = $&out1_error_p1_mv"
echo "out1_error_p2_mv = $&out1_error_p2_mv"
echo "out2_error_p1_mv = $&out2_error_p1_mv"
echo "out2_error_p2_mv = $&out2_error_p2_mv"
echo "stage1_to_replica_mv = $&stage1_to_replica_mv"
echo "stage2_to_replica_mv = $&stage2_to_replica_mv"

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc

.end
