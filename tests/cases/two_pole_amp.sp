* two-pole test amplifier of 60 degree phase margin, loop broken as in the ota decks

* loop gain 5000 x 1 / ((1 + s/w1) (1 + s/w2)), f1 = 13.34 khz, f2 = 100 mhz
* so the unity-gain frequency is 57.77 mhz and the margin exactly 60 degrees
vtest test 0 dc 0 ac 1
cgate test gate 1u
lgate sum gate 1e12
lsum sumdc sum 1e12
vsumdc sumdc 0 0

* first pole, inverting
gfirst first 0 gate 0 1m
rfirst first 0 10meg
cfirst first 0 1.1929p

* second pole
esecond drive 0 first 0 1
rsecond drive second 1k
csecond second 0 1.59155p
eout out 0 second 0 1

* feedback divider, beta 0.5
cfeedback out sum 1p
cground sum 0 1p

.control
ac dec 40 1 10g
let vsum = v(sum)
let vgate = v(gate)
let vout = v(out)
wrdata two_pole_amp.txt vsum vgate vout
.endc

.end
