# Legrim

Legrim is a hard analog macro for SKY130: a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for the microphone channel of a hearing-aid chip. It samples at 2.56 MHz with an oversampling ratio of 128 (10 kHz band) and runs from 1.62 to 1.98 V between -40 and 85 °C. The loop is a Boser-Wooley pair of delaying integrators (a1 = b1 = 0.4, a2 = b2 = 0.5) and one comparator. The first integrator's amplifier is the design's own: a two-stage OTA with a telescopic NMOS-input first stage, LVT PMOS common-source second stages, cascode (Ahuja) compensation into the NMOS cascode sources and dynamic switched-capacitor common-mode feedback on each stage. The input offset is trimmed at wafer sort by a 6-bit signed split-capacitor DAC at the first integrator.

Every block is a hand-written ngspice subcircuit on the kit's devices in `circuits/`. The first integrator (legrim_int1: OTA1 with its CMFB, the switches, the common-centroid Cs1 and Ci1 array and the trim DAC) is drawn by klayout.db scripts in `layout/`, and every bench that holds it simulates its Magic extraction. The benches in `benches/` are plain ngspice decks, and the measurement and trim code is Python in `legrim/`.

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

## Operation

Phase 1 (clk high) samples the input onto Cs1 and the first integrator's output onto Cs2, and phase 2 integrates. Bottom-plate switches open 2 to 4 ns after the top-plate switches. The comparator decides at the start of phase 1 and its SR latch holds dout, which selects vrefp or vrefn on the sampling capacitors in the delayed phase 2. rst shorts each OTA's outputs together and ties both summing nodes to vcmx, so each Ci leaves reset with its common-mode charge set. A positive trim magnitude with trim5 low lowers the first integrator's drift, and one step is 0.5 mV of input offset (6.4 mV of drift over the 32-cycle window).

The offset is measured in cal with the inputs shorted. cal puts both Cs1 bottom plates on vcmr in both phases, and the atest switches connect the first integrator's outputs to the tester. After 8 reset cycles with the phases running, reset is released, and atest is read after one cycle and again 32 cycles later, each time within 10 µs of freezing the phases with en low. The drift is the difference of the two reads, so the step that the reset leaves on Ci1 drops out. The trim search takes the sign bit from the untrimmed drift, binary-searches the magnitude on the drift's sign, and keeps the better of the final magnitude and its neighbour. It runs at 27 °C and 1.8 V, and the residual is then read at 1.62 and 1.98 V and at -40 and 85 °C.

The trim bench (`benches/trim.sp`, driven by `legrim/trim_bench.py`) drives the first integrator's pins directly. One transient at 27 °C holds the whole search, one read in each 47-cycle slot (8 reset cycles, release, one cycle, a 3-cycle freeze, 32 cycles and a 3-cycle freeze), and the code is changed between reads through ngspice's pipe mode. One transient at each of -40 and 85 °C reads the found code twice, with the supply stepped from 1.62 to 1.98 V between the reads. The 25-cycle freeze is the tester's and belongs to legrim_ctrl.

The control logic (legrim_ctrl) is not built yet. It must give the host a start input and a frozen flag, and each freeze must last exactly 25 cycles and then resume by itself, so that a tester need not be synchronised to the sequence.

## Results

Every figure below comes from the CI run (`bash .ci/run` on a clean clone, which runs `signoff run signoff/legrim.toml -j 8`) at commit 43a8671, on the schematic with estimated wire loads. Earlier runs of the same circuits, before the static control pins of the benches were given a 100 Ω source resistance (a sign-off run in the work tree and CI runs at commits 7c7715c and ef23ec9), gave the same figures to the precision shown, but for 41 start-up cycles at fast_hot. No layout is extracted yet. The worst value over the row's corners is given, and mismatch rows are worst over 6 fixed-seed samples at each of tt, slow_cold and fast_hot.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_tt, bitstream mean error at x = -0.5, 0, +0.5 | at most 0.02 FS | 0.0078 FS | tt | met |
| bitstream_mean, the same at every corner | at most 0.02 FS | 0.0078 FS | tt | met |
| ota1_gain, first OTA DC gain | at least 66 dB | 69.0 dB | fast_hot | met |
| ota1_phase_margin, worst of the phase-1, phase-2 and frozen networks | at least 55° | 58.6° | fast_hot | met |
| ota2_phase_margin | at least 55° | 72.7° | fast_hot | met |
| startup, cycles until both OTAs' common modes settle | at most 32 | 40 | fast_hot | missed, pending |
| offset_trimmed, worst over 1.62 to 1.98 V and -40 to 85 °C | at most 1 mV | 0.34 mV | slow_cold | met |
| offset_trimmed_stretch | at most 0.5 mV | 0.34 mV | slow_cold | met |
| offset_untrimmed, reported | none | 0.01 to 3.80 mV | | reported |
| noise, in-band input noise at 85 °C (estimate from .noise plus kT/C) | at most 20 µV | 13.9 µV | fast_hot | met |
| power | at most 1.2 mW | 0.85 mW | tt | met |
| sndr, sndr_stretch, model_agreement | | not built | | pending |
| ctrl_bench, ctrl_reset, ctrl_route, ctrl_setup, ctrl_hold | | not built | | pending |
| core_area | | no layout | | pending |

The project adds rows of its own for the fixes of its design review, in the same run:

| Row | Limit | Figure | Where |
|---|---|---|---|
| trim_step_per_code, cal drift against code, worst departure from 6.4 mV a code | at most 10% | 0.22% | tt |
| trim_monotonic | monotonic | monotonic | tt |
| trim_offset_case, residual with a 3 mV offset in series with the OTA gate | at most 1 mV | 0.21 mV | tt |
| cal_window_common_mode, summing node against vcmx at the window start, from power-up | at most 30 mV | 0.19 mV | slow_cold |
| cal_window_tail, tail Vds - Vdsat at the window start | at least 0 V | 0.061 V | fast_hot |
| int1_step_settling, 0.48 V step, relative error 180 ns into phase 2 | at most 1e-4 | 2.1e-7 | tt |

The planted Ahuja fault (capacitors tied to the opposite side's cascode source) fails ota1_phase_margin in the same run. Everything not yet met or built is listed in `signoff/pending`.

## Drawn first integrator

![legrim_int1](doc/legrim_int1.png)

legrim_int1 is drawn by `layout/legrim_int1.py`, which places the cells of `layout/ota1.py` (OTA1 and its CMFB), `layout/switches.py` (the switch and decode rows of the integrator and the trim DAC) and `layout/arrays.py` (the Cs1 and Ci1 array, the trim DAC's array and the atest resistors), with the kit's devices drawn by `layout/devices.py`. Devices are placed by hand and wired point to point. The input pair, the PMOS loads and the sinks are folded into rows of two-finger units in common-centroid order with a dummy finger at each row end, inside guard rings. The 28 units of Cs1 and Ci1 share one 4 × 7 array with the centroids of all four groups on one point and a ring of 26 shorted dummies. Each row of the array holds one side's units, so no plate's tab crosses the other side's buses, and the top plates' wiring is matched between the sides, because a top plate swings from vcmx to the summing-node common mode every phase 2. The 62 trim units sit in their own array beside the amplifier, with a dummy ring and the bridge units in its corners. The OTA gates (ota_inp, ota_inm) and the summing nodes (sump, sumn) are separate pins, which legrim_modulator joins, so the OTA benches break the loop at the cell boundary on the extraction too. The picture is drawn by `make picture`.

`signoff/legrim_int1.toml` holds the drawn cell: DRC in the kit's KLayout deck and in Magic, LVS against `circuits/legrim_int1.spice` with its children, the capacitance extraction that every other bench simulates, the first OTA's phase margin on the extraction, and the planted layout fault (a Ci1 unit wired to the wrong side), which must fail LVS. The cell is 224.3 × 415.7 µm, 93,252 µm².

## Using it

Two commands do everything on a fresh machine with the tools below. Each first installs the pinned Python packages of `requirements.txt`.

| Command | What it does |
|---|---|
| `make bitstream` | runs the whole modulator at the typical corner, reset and then 32 + 256 cycles at x = -0.5, 0 and +0.5, and prints each bitstream mean and its error |
| `make test` | runs the unit tests (pytest), draws the first integrator (`make layout`), and then runs `signoff run` on each configuration in `signoff/`, and fails on SIGNOFF FAIL |

`make sim BENCH=ota1_ac CORNER=slow_cold` runs one bench at one corner while designing. Two longer runs are outside the sign-off run, with their results recorded in `doc/`: `make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and passives (`sweeps/legrim_sweeps.toml`), and `make spectrum` runs the transistor loop for 4096 cycles with a -6 dBFS tone at reltol = 1e-4 and compares its SNDR with the ideal loop's on the same estimator (`legrim/sndr.py`), which takes hours on one core.

The project needs these tools on the machine: ngspice 45, Magic, Netgen, GNU make, Python 3.11 with the klayout module, and the sign-off command `signoff`. `signoff` is the project's sign-off. It runs the benches at the corners of `signoff/legrim.limits.toml`, holds each figure to the specification and plants the faults listed in `signoff/legrim.toml` and `signoff/legrim_int1.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which the test command prints. The project writes no check of its own for what `signoff` judges.

## CPU

CPU times are taken from the run folders of the CI run at commit 7c7715c, with eight runs going at once on 8 cores. The whole of `.ci/run` took 29.9 minutes of wall time, set-up included, and 205 CPU-minutes, the CI run at commit ef23ec9 took 29.8 minutes and 208 CPU-minutes, and the CI run named under Results took 31.1 minutes and 217 CPU-minutes. An earlier run of the same benches in the work tree took 45 minutes and 320 CPU-minutes, so the machine's speed varies by half as much again. The 30-minute aim is met by some runs and missed by others, the last by about a minute.

| Bench | Runs | CPU-minutes | Longest run |
|---|---|---|---|
| bitstream (288 cycles each) | 12 | 45 | 4.2 min |
| trim (about 12 first-integrator transients of 63 cycles each) | 18 | 138 | 9.6 min |
| trim_cal_sweep | 1 | 5.7 | 5.7 min |
| trim_offset_case | 1 | 8.3 | 8.3 min |
| startup (40 cycles) | 4 | 3.8 | 1.0 min |
| power (96 cycles) | 1 | 2.3 | 2.3 min |
| int1_step | 1 | 2.3 | 2.3 min |
| ota1_ac, ota2_ac, noise and the planted fault | 16 | under 1 | 4 s |

A modulator cycle takes 0.78 s on the schematic (376 MOSFETs), close to the plan's 0.75 s, and a first-integrator cycle with its clock generator, bias and load about 0.6 s. The plan's budget is redone from these figures. Once the core is extracted (taken as 1.6 times the schematic's time for every run that contains legrim_int1), the bitstream row takes about 72 CPU-minutes, model_agreement, which repeats the same transistor runs, another 72, and the trim rows about 240. With the model, logic and the rest at about 30, the total is near 410 CPU-minutes, 52 minutes on 8 cores. That is within the 120-minute limit of a CI run but over the 30-minute aim. The trim row is the part to cut. Each of its transients now starts from power-up and holds reset for 24 cycles, so running each sample's search as one transient, with the code changed between reads, would remove about a third of its time.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file |
| layout | klayout.db scripts of the drawn first integrator and its picture |
| benches | ngspice decks of the specification rows and of the blocks, and bench loads |
| legrim | measurement, phase-margin, headroom, noise-estimate, SNDR and trim code |
| sweeps | the configuration of the runs outside sign-off (crossings, spectrum) |
| tests | unit tests, test cases (`tests/cases`) and planted faults (`tests/faults`) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes, crossings and the layout picture |
