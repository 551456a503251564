legrim spectrum, a -6 dBFS tone on bin 3 of 4096 cycles after 64 settling cycles
.include circuits/legrim_modulator.spice
.include circuits/legrim_int1.spice
.include circuits/legrim_int2.spice

.param period=390.625n
.param reset_cycles=8
.param xcm=0.8
.param xfs=0.8
.param amplitude=0.5
.param tone=1875

* supply ramps up with the clock already running
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 1n

* input through the source impedance of the microphone buffer
vinp sourcep 0 sin({xcm} {amplitude*xfs/2} {tone})
vinn sourcen 0 sin({xcm} {-amplitude*xfs/2} {tone})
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

* control pins, driven as legrim_ctrl drives them after power-up
vrst rstsrc 0 pwl(0 0 10n {vdd} {reset_cycles*period} {vdd} {reset_cycles*period+2n} 0)
rrst rstsrc rst 100
vcal cal_source 0 0
rcal cal_source cal 100
ven ensrc 0 pwl(0 0 10n {vdd})
ren ensrc en 100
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

* atest pins see the tester's probe capacitance
catestp atestp 0 10p
catestn atestn 0 10p

* host input latch
cdout dout 0 20f

xdut inp inn vrefp vrefn clk ibias rst cal en trim0 trim1 trim2 trim3 trim4 trim5 dout atestp atestn vdd 0 legrim_modulator

.control
* the loop's per-cycle error must be resolved well under the in-band floor, so reltol is ten times tighter
option klu
option reltol=1e-4
* gear, because the trapezoidal rule inverted the comparator's decisions in the loop
option method=gear
save v(dout) v(clk) v(rst)
* the reset cycles, then 64 + 4096 host samples, one at each falling clock edge
let tstop = (8 + 64 + 4096)*390.625e-9 + 390.625e-9/2
tran 8n $&tstop 0 8n uic
wrdata bitstream.txt v(clk) v(dout) v(rst)

* simulator cpu time
shell python3 $ROOT/legrim/cpu.py deck
.endc
.end
