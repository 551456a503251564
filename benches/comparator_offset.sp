comparator input offset by a binary search over cycles

.param period = 390.625n
.param xcm = 0.8
.param first_step = 128m

vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vss vss 0 0

* strobe as the clock generator drives it, high for phase 1 after the gap
vstrobe strobe_src 0 pulse(0 {vdd} 50n 0.3n 0.3n 188n {period})
rstrobe strobe_src strobe 100

* search state, the differential input in volts
* each decision moves it against its sign in the middle of phase 2, by a step that halves every
* cycle, so after the last step it sits within that step of the trip point
* the window's area is its 90 ns top plus one 5 ns edge, and the decay is centred on it
vwindow window 0 pulse(0 1 260n 5n 5n 90n {period})
bsearch diff 0 i = 1e-9*v(window)*first_step/95e-9*exp(-0.693147*(time - 310e-9)/period)
+ *(v(dout) - v(doutb))/v(vdd)
cdiff diff 0 1n
rdiff diff 0 1e12

* second integrator output impedance and load
binp inp_src 0 v = xcm + v(diff)/2
binm inm_src 0 v = xcm - v(diff)/2
rinp inp_src inp 2k
rinm inm_src inm 2k
cinp inp 0 0.3p
cinm inm 0 0.3p

xdut inp inm strobe dout doutb vdd vss legrim_comparator

* dac decode logic of both integrators
cload_dout dout 0 50f
cload_doutb doutb 0 50f

* decisions within a step of the trip point need the tolerances of the comparator decision bench
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

.control
save v(vdd) v(diff) v(window) v(dout) v(doutb)
let period = 390.625e-9
let cycles = 12
let tstop = cycles*period
tran 0.1n $&tstop 0 0.1n

* last step, from the state before and after the last window
let last_start = 255e-9 + (cycles - 1)*period
let last_end = last_start + 110e-9
meas tran before find v(diff) at=$&last_start
meas tran after find v(diff) at=$&last_end
let resolution_mv = abs(after - before)*1e3

* offset is the inp - inm at which the decision changes
* the steps sum to twice the first, a search that ran out of range ends there
let comparator_offset_mv = after*1e3
let comparator_offset_abs_mv = abs(comparator_offset_mv)
let range_mv = resolution_mv*2^cycles
if comparator_offset_abs_mv gt 0.99*range_mv
  echo "offset search reached the end of its range"
end

echo "cycles_simulated = $&cycles"
echo "offset_resolution_mv = $&resolution_mv"
echo "comparator_offset_mv = $&comparator_offset_mv"
echo "comparator_offset_abs_mv = $&comparator_offset_abs_mv"

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc

.end
