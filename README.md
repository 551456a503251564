# Legrim

Legrim is a hard analog macro for SKY130: a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for the microphone channel of a hearing-aid chip. It samples at 2.56 MHz with an oversampling ratio of 128 (10 kHz band) and runs from 1.62 to 1.98 V between -40 and 85 °C. The loop is a Boser-Wooley pair of delaying integrators (a1 = b1 = 0.4, a2 = b2 = 0.5) and one comparator. The first integrator's amplifier is the design's own: a two-stage OTA with a telescopic NMOS-input first stage, LVT PMOS common-source second stages, cascode (Ahuja) compensation into the NMOS cascode sources and dynamic switched-capacitor common-mode feedback on each stage. The input offset is trimmed at wafer sort by a 6-bit signed split-capacitor DAC at the first integrator.

Every block is a hand-written ngspice subcircuit on the kit's devices in `circuits/`. The benches in `benches/` are plain ngspice decks, and the measurement and trim code is Python in `legrim/`.

## Block diagram

```
            vrefp vrefn                                   clk   en
              |    |                                        |    |
              v    v                                   +----+----+----+
 inp ---->+-------------+ o1p  +-------------+ o2p     | legrim_clkgen |
          | legrim_int1 |----->| legrim_int2 |----->+  +---------------+
 inn ---->|  legrim_ota1|----->|  legrim_ota2|----->|    p1 p1d p2 p2d strobe
          |  trim DAC   | o1m  |             | o2m  |
          +-------------+      +-------------+      v
            ^    |  ^               ^        +-------------------+
  trim[5:0] |    |  | dout, doutb   |        | legrim_comparator |----> dout
  rst, cal -+    |  +---------------+--------+-------------------+
                 v
           atestp, atestn          legrim_bias: ibias -> vbn vcn vcp vbp vbl vrep vcmx vcmr
```

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | input, common mode 0.8 V ±50 mV, full scale ±0.8 V differential (x = (inp - inn) / 0.8 V) |
| vrefp, vrefn | in | 1.2 V and 0.4 V from the chip's reference |
| clk | in | 2.56 MHz, 50% duty |
| ibias | in | 10 µA into a diode-connected NMOS |
| rst | in | differential reset of both integrators |
| cal | in | offset measurement mode: Cs1 bottom plates on vcmr, atest switches closed |
| en | in | phase enable; low holds every switch open and freezes both integrators |
| trim0 to trim5 | in | offset trim code, trim5 the sign and trim4 to trim0 the magnitude |
| dout | out | bitstream, 1 for a positive decision, to be sampled on the falling edge of clk |
| atestp, atestn | out | first integrator outputs through a switch and 20 kΩ each, connected only in cal |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

RESULTS_TABLE

## Using it

Two commands do everything on a fresh machine with the tools below. Each first installs the pinned Python packages of `requirements.txt`.

| Command | What it does |
|---|---|
| `make bitstream` | runs the whole modulator at the typical corner, 32 + 256 cycles at x = -0.5, 0 and +0.5, and prints each bitstream mean and its error |
| `make test` | runs the unit tests (pytest) and then `signoff run` on each configuration in `signoff/`, and fails on SIGNOFF FAIL |

`make sim BENCH=ota1_ac CORNER=slow_cold` runs one bench at one corner while designing.

The project needs these tools on the machine: ngspice 45, GNU make, Python 3.11 and the sign-off command `signoff`. `signoff` is the project's sign-off. It runs the benches at the corners of `signoff/legrim.limits.toml`, holds each figure to the specification and plants the faults listed in `signoff/legrim.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which the test command prints. The project writes no check of its own for what `signoff` judges.

## CPU

CPU_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file |
| benches | ngspice decks of the specification rows and of the blocks |
| legrim | measurement, phase-margin, noise-estimate and trim code |
| tests | unit tests, test cases (`tests/cases`) and planted faults (`tests/faults`) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table and design notes |
