# Legrim

Legrim is a hard analog macro for SKY130: a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for the microphone channel of a hearing-aid chip. It samples at 2.56 MHz with an oversampling ratio of 128 (10 kHz band) and runs from 1.62 to 1.98 V between -40 and 85 °C. The loop is a Boser-Wooley pair of delaying integrators (a1 = b1 = 0.4, a2 = b2 = 0.5) and one comparator. The first integrator's amplifier is the design's own: a two-stage OTA with a telescopic NMOS-input first stage, LVT PMOS common-source second stages, cascode (Ahuja) compensation into the NMOS cascode sources, a series RC across the first-stage outputs that damps the compensation loop, and dynamic switched-capacitor common-mode feedback on each stage. The input offset is trimmed at wafer sort by a 6-bit signed split-capacitor DAC at the first integrator.

Every block is a hand-written ngspice subcircuit on the kit's devices in `circuits/`. The first integrator (legrim_int1: OTA1 with its CMFB, the switches, the common-centroid Cs1 and Ci1 array and the trim DAC) is drawn by klayout.db scripts in `layout/`, and every bench that holds it simulates the project's own Magic extraction of it, in which each drawn device is one instance. The benches in `benches/` are plain ngspice decks, and the measurement and trim code is Python in `legrim/`.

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

The trim bench (`benches/trim.sp`, driven by `legrim/trim_bench.py`) drives the first integrator's pins directly. One transient at 27 °C holds the whole search, one read in each 45-cycle slot (8 reset cycles, release, one cycle, a 2-cycle freeze, 32 cycles and a 2-cycle freeze, with atest read 0.65 µs into each freeze), and the code is changed between reads through ngspice's pipe mode. One transient at each of -40 and 85 °C reads the found code twice, with the supply stepped from 1.62 to 1.98 V between the reads. The 25-cycle freeze is the tester's and belongs to legrim_ctrl.

The control logic legrim_ctrl (`rtl/legrim_ctrl.sv`, 26 flip-flops) synchronises the power-on reset, holds rst for 34 cycles after por_n rises, keeps the trim register and runs the calibration sequence on a rising edge of cal_start: cal with 8 reset cycles, release, one cycle, a 25-cycle freeze with frozen high, 32 cycles, a second 25-cycle freeze, then cal low and the power-up reset again. Each freeze ends by itself, so a tester only watches frozen. Its own testbench, reset test and the stock OpenROAD flow (sky130hd) are ctrl_bench, ctrl_reset and ctrl_flow.

`benches/ctrl_cosim.spice` runs legrim_ctrl, compiled by Icarus (`make cosim`), inside ngspice through d_cosim, and the bitstream and startup benches include it, so rst, cal, en and trim come from legrim_ctrl in them as they do on the chip. The logic is clocked from the macro's own clk pin through an adc_bridge at mid supply, so it sees the same edge as the clock generator, and its outputs reach the pins about 1.3 ns after clk rises through mid supply. por_n is released when the bench's supply ramp passes 80% of vdd, and rst falls on the 34th rising clock edge after that, 35 cycles into a bitstream run and 33 cycles after the end of the start-up bench's ramp. ngspice lowers trtol from its default of 7 to 1 in any circuit that holds an XSPICE device, which took a co-simulated bitstream run to 2.5 times the time points, so the include sets xtrtol = 7 and a deck runs at the same solver settings with legrim_ctrl as without it. Under mismatch the first integrator's output common mode drifts from vcmr while rst holds the first amplifier open loop, and it steps at the release, so one of the start-up bench's 12 samples (slow_cold sample 6) settled after 35 cycles in the CI run at commit 5703cb5, and the others after 6 to 11. This is on the pending list, with its cause in the design notes.

The behavioural model (`model/legrim_modulator.sv`, real-number SystemVerilog for Icarus) updates each integrator once a phase with its finite gain, two-pole settling after slewing, offsets, the sampled noise charge of each phase and the amplifier's in-band noise from a seeded generator, and the trim step, and it clips each integrator's output at its amplifier's swing. `legrim/model.py` fits it at each corner from the product's own benches (ota1_ac, ota2_ac, noise and a step deck, `benches/slew_step.sp`), in the same run that uses it. The swing is the differential output at which the amplifier's incremental DC gain falls to 66 dB, read from a DC sweep of the output at the end of ota1_ac and ota2_ac. model_sndr runs it with a -6 dBFS tone at bin 25 of 65,536 cycles (977 Hz) and measures the SNDR with `legrim/sndr.py`, and the bitstream bench's post script runs it at the transistor run's input, reset and window and prints model_difference. That post script also counts the window's decisions that disagree with the sign of the second integrator's output at the strobe (wrong_decisions, inputs under 10 mV not counted). Every deck that runs the loop integrates with gear at reltol 5e-4 or tighter, because the trapezoidal rule inverted the latch's decisions there. The same trim search drives the model, with the sign taken from its bitstream mean.

## Results

Every figure below comes from the CI run (`bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run` on `signoff/legrim.toml` and `signoff/legrim_int1.toml`) at commit 5703cb5. Every bench that holds the first integrator simulates the project's merged extraction of it, and the other blocks are their schematics with estimated wire loads. The bitstream and startup benches run with legrim_ctrl in d_cosim, and every loop bench integrates at gear with reltol 5e-4. The table is the one that the run leaves in `build/signoff/legrim/spec/table.md`, where signoff labels every row of a configuration of kind models "on the schematic" although the runs include the extraction (the cells file of each run says so). It gives the worst value over the row's corners, with mismatch rows worst over 6 fixed-seed samples at each corner that they name. The noise row is an estimate from the phase-2 `.noise` spectrum of the charge that the Cs1 top-plate nodes carry away, whose part above 10 kHz is sampled once a cycle and divided by the oversampling ratio, plus kT of the nodes' whole capacitance in phase 1. The noise row integrates the amplifier's input-referred noise from 20 Hz to 10 kHz.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bitstream mean error, 256 cycles after 32, x = -0.5, 0, +0.5 FS, typical corner | at most 0.02 | 0.007812 | FS | tt xin=-0.5 | 0 | 0.007812 | met on the schematic |
| bitstream mean error, 256 cycles after 32, x = -0.5, 0, +0.5 FS | at most 0.02 | 0.007812 | FS | tt xin=-0.5 | 0 | 0.007812 | met on the schematic |
| first OTA DC gain | at least 66 | 72.663 | dB | fast_hot | 72.663 | 80.077 | met on the schematic |
| first OTA phase margin with its integrator load | at least 55 | 65.746 | deg | fast_hot | 65.746 | 68.903 | met on the schematic |
| second OTA phase margin with its integrator load | at least 55 | 66.789 | deg | fast_hot | 66.789 | 69.584 | met on the schematic |
| cycles from power-up until both OTAs' common modes settle | at most 32 | 7 | cycles | slow_cold | 6 | 7 | met on the schematic |
| input offset after trim at 27 C and 1.8 V, worst over 1.62 to 1.98 V and -40 to 85 C | at most 1 | 0.3232 | mV | tt sample 3 | 0.029419 | 0.3232 | met on the schematic |
| input offset after trim, stretch | at most 0.5 | 0.3232 | mV | tt sample 3 | 0.029419 | 0.3232 | met on the schematic (stretch) |
| input offset before trim, reported | no limit | 0.25411 | mV | tt sample 1 | 0.22102 | 3.4181 | measured on the schematic (stretch) |
| in-band input noise at 85 C, estimate from .noise plus kT/C | at most 20 | 16.849 | uV | fast_hot temp=85 | 14.774 | 16.849 | met on the schematic |
| power from vdd, the references and the bias input | at most 1.2 | 1.0524 | mW | tt | 1.0524 | 1.0524 | met on the schematic |
| SNDR of the model, -6 dBFS tone at 1 kHz, 10 kHz band | at least 80 | 82.09 | dB | tt | 82.09 | 83.11 | met on the schematic |
| SNDR of the model, stretch | at least 84 | 82.09 | dB | tt | 82.09 | 83.11 | missed on the schematic (stretch) |
| model bitstream mean against the transistors' in the same bitstream run, x = -0.5, 0, +0.5 FS | at most 0.02 | 0.015625 | FS | fast_hot xin=-0.5 | 0 | 0.015625 | met on the schematic |
| area of the drawn first integrator, reported | no limit | 98209 | um2 | the bounding box of legrim_int1 | 98209 | 98209 | measured (stretch) |
| failures of the control logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs of the control logic after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left by the control logic's routed layout | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the control logic, slow corner, 5% derate | at least 0 | 1.123 | ns | tt | 1.123 | 1.123 | met |
| worst hold slack of the control logic, fast corner, 5% derate | at least 0 | 0.136 | ns | tt | 0.136 | 0.136 | met |
| cal drift against code at 0, +-1, +-4, +-16 and +-31: worst departure from 6.4 mV a code | at most 10 | 8.6105 | % | fast_hot | 5.0635 | 8.6105 | met on the schematic |
| cal drift falls with every step of the swept codes (1 for monotonic) | at least 1 | 1 |  | slow_cold | 1 | 1 | met on the schematic |
| input offset before trim without mismatch, at 27 C and 1.8 V, reported | no limit | 0.048424 | mV | tt | 0.048424 | 0.048424 | measured on the schematic (stretch) |
| residual after trim of the first integrator with a 3 mV offset in series with the OTA gate | at most 1 | 0.22392 | mV | tt | 0.22392 | 0.22392 | met on the schematic |
| summing-node common mode against vcmx at the start of each cal window, entered from power-up | at most 30 | 0.28366 | mV | slow_cold sample 1 | 0.031605 | 0.28366 | met on the schematic |
| Vds - Vdsat of the OTA1 tail at the start of each cal window, entered from power-up | at least 0 | 0.062597 | V | fast_hot sample 6 | 0.062597 | 0.15418 | met on the schematic |
| first integrator, 0.48 V differential step: settling error 180 ns into phase 2 against the end of the phase | at most 0.0001 | 1.25e-06 |  | slow_hot | 4.1668e-07 | 1.25e-06 | met on the schematic |
| first integrator, 0.48 V differential step: error 180 ns into phase 2 against the ideal charge transfer | at most 0.001 | 5.6627e-05 |  | slow_hot | 3.9751e-05 | 5.6627e-05 | met on the schematic |
| least Vds - Vdsat of the first OTA's stack with the input common mode 50 mV off 0.8 V | at least 0.05 | 0.0822 | V | slow_cold xcm=0.75 | 0.0822 | 0.0834 | met on the schematic |
| bitstream mean error at x = +0.5 with the input common mode 50 mV off 0.8 V | at most 0.02 | 0.007812 | FS | slow_cold xcm=0.75 xin=0.5 | 0 | 0.007812 | met on the schematic |
| reset cycles inside the 256-cycle window, counted from the release of rst | at most 0 | 0 |  | tt xin=-0.5 | 0 | 0 | met on the schematic |
| window cycles whose decision disagrees with the sign of the second integrator's output at the strobe, inputs over 10 mV | at most 0 | 0 |  | tt xin=-0.5 | 0 | 0 | met on the schematic |
| comparator input offset at 0.8 V common mode, binary search over 12 cycles | at most 100 | 77.901 | mV | fast_hot sample 2 | 3.9424 | 77.901 | met on the schematic |
| smallest non-overlap gap between the phases, every edge of p1, p1d, p2, p2d and complements | at least 2 | 2.357 | ns | fast_hot sample 1 | 2.357 | 5.14 | met on the schematic |
| strobe rise before p1d rise | at least 1 | 2.629 | ns | fast_hot sample 5 | 2.629 | 3.856 | met on the schematic |
| strobe rise after the last phase-2 edge | at least 1 | 2.192 | ns | fast_hot sample 1 | 2.192 | 4.983 | met on the schematic |
| p1d and p2d after p1 and p2, least of the rising and falling edges | at least 2 | 2.411 | ns | fast_hot sample 2 | 2.411 | 3.352 | met on the schematic |
| p1d and p2d after p1 and p2, greatest of the rising and falling edges | at most 4 | 3.572 | ns | slow_cold sample 2 | 2.482 | 3.572 | met on the schematic |
| first integrator output common mode against vcmr at the end of phase 1, cycle 40 after power-up | at most 30 | 12.011 | mV | slow_cold sample 2 | 0.18878 | 12.011 | met on the schematic |
| first integrator output common mode against vcmr at the end of phase 2, cycle 40 after power-up | at most 30 | 13.708 | mV | fast_hot sample 3 | 0.92052 | 13.708 | met on the schematic |

Both configurations ended SIGNOFF PASS. The planted Ahuja fault (capacitors tied to the opposite side's cascode source) fails ota1_phase_margin, the planted 31-cycle calibration window fails ctrl_bench, and the planted layout fault fails LVS of legrim_int1, in the same run. The drawn cell's own configuration passed DRC, LVS, the match of the project's extraction and the first OTA's phase margin on it (65.7° worst, at fast_hot). No decision in the 12 bitstream runs and the 2 input common-mode runs disagreed with the sign of the second integrator's output by more than 10 mV. The second integrator's output stayed between -0.55 and +0.60 V differential at the strobe over those runs, inside the ideal loop's -0.61 to +0.61 V at x = ±0.5, and the first integrator's between -0.80 and +0.85 V. The first integrator's output common mode is at most 12.0 mV from vcmr at the end of phase 1 and 13.7 mV at the end of phase 2 over the mismatch samples, against 30 mV, since the load replica's sink works at the tail's Vds and a dummy gate on each amplifier's cmfb1 takes back the refresh switches' charge (design notes, Output common mode at the end of phase 1). Without mismatch the offset before trim is 0.048 mV at tt on the extraction. The in-band noise estimate reads 16.8 µV at fast_hot, 16.0 µV at tt and 14.8 µV at slow_hot at 85 °C, since a series RC across the first OTA's stage-1 outputs damps its compensation loop (design notes, In-band noise of the sampled charge). The stretch SNDR of 84 dB is missed, and the list in `signoff/pending` gives its reason and every part not yet built.

## Drawn first integrator

![legrim_int1](doc/legrim_int1.png)

legrim_int1 is drawn by `layout/legrim_int1.py`, which places the cells of `layout/ota1.py` (OTA1 and its CMFB), `layout/switches.py` (the switch and decode rows of the integrator and the trim DAC) and `layout/arrays.py` (the Cs1 and Ci1 array, the trim DAC's array and the atest resistors), with the kit's devices drawn by `layout/devices.py`. Devices are placed by hand and wired point to point. The input pair, the PMOS loads and the sinks are folded into rows of two-finger units in common-centroid order with a dummy finger at each row end, inside guard rings. The 28 units of Cs1 and Ci1 share one 4 × 7 array with the centroids of all four groups on one point and a ring of 26 shorted dummies. Each row of the array holds one side's units, so no plate's tab crosses the other side's buses, and the top plates' wiring is matched between the sides, because a top plate swings from vcmx to the summing-node common mode every phase 2. The 62 trim units sit in their own array beside the amplifier, with a dummy ring and the bridge units in its corners. The OTA gates (ota_inp, ota_inm) and the summing nodes (sump, sumn) are separate pins, which legrim_modulator joins, so the OTA benches break the loop at the cell boundary on the extraction too. The picture is drawn by `make picture`.

`make layout` also extracts the cell's capacitance in Magic (`layout/pex.tcl`), with the inner nets named as in the schematic, and merges the parallel fingers of each device into one instance whose m and mult equal the finger count (`legrim/parallel_devices.py`), so the kit draws each device's mismatch once. This netlist, `build/pex/legrim_int1.spice`, is what every other bench simulates, at about 1.2 times the schematic's cost per time point against 2.4 times for a netlist with one instance per finger (design notes, section Layout of the first integrator). `signoff/legrim_int1.toml` holds the drawn cell: DRC in the kit's KLayout deck and in Magic, LVS against `circuits/legrim_int1.spice` with its children, the match of the project's extraction against the schematic, the first OTA's phase margin on it, and the planted layout fault (a Ci1 unit wired to the wrong side), which must fail LVS. The cell is 224.3 × 437.8 µm, 98,209 µm².

## Using it

Two commands do everything on a fresh machine with the tools below. Each first installs the pinned Python packages of `requirements.txt`.

| Command | What it does |
|---|---|
| `make bitstream` | runs the whole modulator at the typical corner, reset and then 32 + 256 cycles at x = -0.5, 0 and +0.5, and prints each bitstream mean and its error |
| `make test` | runs the unit tests (pytest), draws the first integrator (`make layout`), and then runs `signoff run` on each configuration in `signoff/`, and fails on SIGNOFF FAIL |

`make sim BENCH=ota1_ac CORNER=slow_cold` runs one bench at one corner while designing. Two longer runs are outside the sign-off run, with their results recorded in `doc/`: `make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and passives (`sweeps/legrim_sweeps.toml`), and `make spectrum` runs the transistor loop for 4096 cycles with a -6 dBFS tone at reltol = 1e-4 and compares its SNDR with the ideal loop's on the same estimator (`legrim/sndr.py`), which takes hours on one core. `make swing_states` runs one transistor bitstream run at x = 0.8 at fast_hot (or at `SWING_CORNER`) and prints both integrators' ranges at the strobe beside the model's, and `make sndr_curve` draws the datasheet's SNDR curve from the model fitted at slow_hot (`doc/sndr_curve.png`).

The project needs these tools on the machine: ngspice 45, Magic, Netgen, GNU make, Python 3.11 with the klayout module, and the sign-off command `signoff`. `signoff` is the project's sign-off. It runs the benches at the corners of `signoff/legrim.limits.toml`, holds each figure to the specification and plants the faults listed in `signoff/legrim.toml` and `signoff/legrim_int1.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which the test command prints. The project writes no check of its own for what `signoff` judges.

## CPU

Each deck prints the simulator's processor time as `cpu_seconds` at its end, the bitstream bench's post script prints its own as `post_cpu_seconds` (the model's fits are simulations of their own), and each command bench prints the time of itself and its simulations. `make test` adds them up after the sign-off runs (`python3 -m legrim.cpu table build/signoff/legrim build/signoff/legrim_int1`). The figures below are that table from the CI run named under Results, on this machine's 8 cores with `-j 8`, so eight runs went at once for most of it and each ran about half as fast as alone. The whole of `.ci/run` took about 85 minutes of wall time and the runs 621 CPU-minutes. Cycles are the `cycles_simulated` that each bench prints: first-integrator cycles for the trim benches and int1_step, modulator cycles for the others.

| Bench | Runs | Cycles | CPU-minutes | Longest run (min) |
|---|---|---|---|---|
| bitstream (35 reset + 32 + 256 cycles) | 14 | 4,522 | 296.5 | 24.4 |
| trim (first integrator, 474 cycles a sample) | 19 | 9,006 | 181.8 | 10.7 |
| startup (42.6 cycles) | 16 | 681 | 62.3 | 4.9 |
| ota1_ac, with the Ahuja fault's runs | 13 | none | 17.8 | 2.3 |
| trim_cal_sweep (first integrator) | 2 | 826 | 15.6 | 8.3 |
| trim_offset_case (first integrator) | 1 | 474 | 9.4 | 9.4 |
| int1_step (first integrator) | 2 | 51 | 8.8 | 4.5 |
| power | 1 | 99 | 8.5 | 8.5 |
| clkgen_tran (10 cycles) | 12 | 121 | 7.3 | 0.7 |
| model_sndr (65,536 + 1,024 model cycles a run) | 4 | model only | 6.2 | 1.8 |
| comparator_offset | 18 | 216 | 2.3 | 0.1 |
| ctrl_flow | 1 | none | 2.1 | 2.1 |
| ota2_ac | 4 | none | 2.0 | 0.6 |
| noise, ctrl_bench, ctrl_reset and the calibration-window fault | 7 | none | 0.1 | 0.0 |
| total | 114 | 13,406 equivalents | 620.6 | |

With a first-integrator cycle counted as 0.75 of a modulator cycle, the run simulates about 13,400 modulator-cycle equivalents. A modulator cycle cost 3.9 CPU-seconds in the bitstream runs and a first-integrator cycle 1.2 in the trim runs, with eight runs going. The run at commit 44acb01 simulated the same cycles in 449 CPU-minutes. The machine is slower now, not the circuit: the same tt bitstream run at x = 0 took 930 CPU-seconds at commit ebc843a and 948 at commit 5703cb5, and the fast_hot start-up run 208 and 200, each pair run side by side. The total is over the 200 CPU-minutes that a two-core machine can carry inside CI's 120 minutes, so `ci_time` is on the pending list with these figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file |
| layout | klayout.db scripts of the drawn first integrator and its picture, and its Magic extraction script |
| benches | ngspice decks of the specification rows and of the blocks, and bench loads |
| legrim | measurement, phase-margin, headroom, noise-estimate, SNDR and trim code, and the merge of parallel fingers |
| sweeps | the configuration of the runs outside sign-off (crossings, spectrum) |
| tests | unit tests, test cases (`tests/cases`) and planted faults (`tests/faults`) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes, crossings and the layout picture |
