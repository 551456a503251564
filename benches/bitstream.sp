legrim bitstream mean, 32 settling and 256 measured cycles at a dc input
.include circuits/legrim_modulator.spice
.include circuits/legrim_int1.spice
.include circuits/legrim_int2.spice

.param period=390.625n
.param xcm=0.8
.param xfs=0.8

* supply ramps up with the clock already running
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 1n

* input through the source impedance of the microphone buffer
vinp sourcep 0 {xcm + xin*xfs/2}
vinn sourcen 0 {xcm - xin*xfs/2}
rinp sourcep inp 50
rinn sourcen inn 50

* reference from the chip's bandgap buffer
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp vrefp 10
rrefn refn vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p

* bias current with the output resistance of its mirror
ibias supply ibias 10u
ribias supply ibias 5meg

* clock with 1 ns edges from a 50 ohm driver
vclk clksrc 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clksrc clk 50

* control pins from legrim_ctrl, whose power-up reset releases rst at the rising clock edge 35 cycles into the run
.include benches/ctrl_cosim.spice

* atest pins see the tester's probe capacitance
catestp atestp 0 10p
catestn atestn 0 10p

* host input latch
cdout dout 0 20f

xdut inp inn vrefp vrefn clk ibias rst cal en trim0 trim1 trim2 trim3 trim4 trim5 dout atestp atestn vdd 0 legrim_modulator

.control
* klu and an 8 ns largest step are each about a fifth faster here; no noise analysis runs in this deck
option klu
* gear at reltol 5e-4, because the trapezoidal rule mis-resolves the regenerating latch and
* inverted decisions of up to 0.5 V, even with short steps at the strobe
option method=gear reltol=5e-4
save v(clk) v(dout) v(rst) v(xdut.strobe) v(xdut.o1p) v(xdut.o1m) v(xdut.o2p) v(xdut.o2m)
* the reset cycles, then 32 + 256 host samples, one at each falling clock edge
let tstop = (35 + 288)*390.625e-9 + 390.625e-9/2
tran 8n $&tstop 0 8n uic
* the post script reads these columns in this order
wrdata bitstream.txt v(clk) v(dout) v(rst) v(xdut.strobe) v(xdut.o1p) v(xdut.o1m) v(xdut.o2p) v(xdut.o2m)

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc
.end
