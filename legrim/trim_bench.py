import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from legrim import trim

PERIOD = 390.625e-9
CLOCK_DELAY = PERIOD / 4
# Reset is held from power-up through cycle 24. Eight cycles after the supply ramp leave the
# OTA common-mode loops unsettled, and the window then reads a starved input pair.
RESET_RELEASE = 24
FIRST_FREEZE = RESET_RELEASE + 1
RESUME = FIRST_FREEZE + 3
SECOND_FREEZE = RESUME + trim.CAL_CYCLES
FREEZE_DELAY = 40e-9
READ_WAIT = 1.0e-6
MAX_STEP = 4e-9

TRIM_POINT = (1.8, 27.0)
RESIDUAL_POINTS = [(1.62, -40.0), (1.62, 85.0), (1.98, -40.0), (1.98, 85.0)]
SWEEP_CODES = [0, 1, -1, 4, -4, 16, -16, 31, -31]
REPEAT_TOLERANCE = 1e-6
NOMINAL_STEP = 0.5e-3

ROOT = Path(__file__).resolve().parent.parent

# the decks run from the sample's own folder, where ngspice finds no .spiceinit of the bench
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

DECK = """\
first integrator drift in cal, trim code {code}
{header}
.include {netlist}
.include {root}/circuits/legrim_int1.spice

* supply ramp with the clock running
vsupply supply 0 pwl(0 0 1u {vdd})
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

* clock with 1 ns edges from a 50 ohm driver
vclk clksrc 0 pulse(0 {vdd} {clock_delay} 1n 1n {half_period} {period})
rclk clksrc clk 50

* calibration sequence
vrst rstsrc 0 pwl(0 {vdd} {reset_release} {vdd} {reset_release_end} 0)
rrst rstsrc rst 100
vcal calsrc 0 {vdd}
rcal calsrc cal 100
ven ensrc 0 pwl(0 0 10n {vdd} {freeze1} {vdd} {freeze1_end} 0 {resume} 0 {resume_end} {vdd} {freeze2} {vdd} {freeze2_end} 0)
ren ensrc en 100
vdout dout_source 0 0
rdout dout_source dout 100
vdoutb doutb_source 0 {vdd}
rdoutb doutb_source doutb 100
{trim_sources}

* tester probe on the atest pins
catestp atestp 0 10p
catestn atestn 0 10p

xbias ibias vrefp vrefn vbn vcn vcp vbp vbl vrep vcmx vcmr vdd 0 legrim_bias
xclkgen clk en p1 p1b p1d p1db p2 p2b p2d p2db strobe vdd 0 legrim_clkgen
xint1 inp inn o1p o1m sum1p sum1m sum1p sum1m vrefp vrefn vcmx vcmr vbn vcn vcp vbp vbl vrep p1 p1b p1d p1db p2 p2b p2d p2db
+ dout doutb rst cal trim0 trim1 trim2 trim3 trim4 trim5 atestp atestn vdd 0 legrim_int1

* second integrator's input network as the load
* its summing nodes sit on vcmx, and dout low puts vrefn on the p side in p2d
xload_samp_pn load_botp p1d o1p 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_samp_pp load_botp p1db o1p vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_samp_mn load_botn p1d o1m 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_samp_mp load_botn p1db o1m vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_dac_p load_botp p2d vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_dac_m load_botn p2db vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_top_p1n load_topp p1 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_top_p1p load_topp p1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_top_m1n load_topn p1 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_top_m1p load_topn p1b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_top_p2n load_topp p2 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_top_p2p load_topp p2b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_top_m2n load_topn p2 vcmx 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_top_m2p load_topn p2b vcmx vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_csp0 load_topp load_botp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xload_csp1 load_topp load_botp sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xload_csn0 load_topn load_botn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xload_csn1 load_topn load_botn sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
cload_botp load_botp 0 50f
cload_botn load_botn 0 50f
cload_o1p o1p 0 20f
cload_o1m o1m 0 20f

.control
save v(atestp) v(atestn) v(vcmx) v(sum1p) v(sum1m) v({ota}.tail) @m.{ota}.xtail.msky130_fd_pr__nfet_01v8[vdsat]
tran {max_step} {stop} uic
meas tran first_p find v(atestp) at={read1}
meas tran first_m find v(atestn) at={read1}
meas tran second_p find v(atestp) at={read2}
meas tran second_m find v(atestn) at={read2}
meas tran window_sump find v(sum1p) at={reset_release}
meas tran window_sumn find v(sum1m) at={reset_release}
meas tran window_vcmx find v(vcmx) at={reset_release}
meas tran window_tail find v({ota}.tail) at={reset_release}
meas tran window_vdsat find @m.{ota}.xtail.msky130_fd_pr__nfet_01v8[vdsat] at={reset_release}
let first = first_p - first_m
let second = second_p - second_m
let cm_error = (window_sump + window_sumn) / 2 - window_vcmx
echo "first_read = $&first"
echo "second_read = $&second"
echo "window_cm_error = $&cm_error"
let tail_margin = window_tail - window_vdsat
echo "window_tail_margin = $&tail_margin"
.endc
.end
"""

READ_NAMES = ("first_read", "second_read", "window_cm_error", "window_tail_margin")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def plain_header(path):
    # temperature and supply are set by each deck, so drop the corner's own
    lines = []
    for line in Path(path).read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".temp") or re.match(r"\.param\s+vdd\s*=", word):
            continue
        lines.append(line)
    return "\n".join(lines)


def rise(cycle):
    return CLOCK_DELAY + cycle * PERIOD


class Bench:
    def __init__(self, workdir, header, netlist, ota):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.ota = ota
        self.count = 0
        (self.workdir / ".spiceinit").write_text(SPICEINIT)

    def deck(self, code, vdd, temp):
        freeze1 = rise(FIRST_FREEZE) + FREEZE_DELAY
        freeze2 = rise(SECOND_FREEZE) + FREEZE_DELAY
        resume = rise(RESUME) + FREEZE_DELAY
        sources = []
        for k, bit in enumerate(trim.trim_bits(code)):
            sources.append(f"vtrim{k} trim{k}_source 0 {bit * vdd:g}")
            sources.append(f"rtrim{k} trim{k}_source trim{k} 100")
        header = f"{self.header}\n.temp {temp:g}\n.param vdd={vdd:g}"
        return DECK.format(
            code=code,
            header=header,
            netlist=self.netlist,
            root=ROOT,
            vdd=f"{vdd:g}",
            clock_delay=f"{CLOCK_DELAY:.6g}",
            half_period=f"{PERIOD / 2 - 1e-9:.6g}",
            period=f"{PERIOD:.6g}",
            reset_release=f"{rise(RESET_RELEASE):.6g}",
            reset_release_end=f"{rise(RESET_RELEASE) + 2e-9:.6g}",
            freeze1=f"{freeze1:.6g}",
            freeze1_end=f"{freeze1 + 2e-9:.6g}",
            resume=f"{resume:.6g}",
            resume_end=f"{resume + 2e-9:.6g}",
            freeze2=f"{freeze2:.6g}",
            freeze2_end=f"{freeze2 + 2e-9:.6g}",
            trim_sources="\n".join(sources),
            read1=f"{freeze1 + READ_WAIT:.6g}",
            read2=f"{freeze2 + READ_WAIT:.6g}",
            stop=f"{freeze2 + READ_WAIT + 20e-9:.6g}",
            max_step=f"{MAX_STEP:.6g}",
            ota=self.ota,
        )

    def run(self, code, vdd, temp):
        self.count += 1
        name = f"run{self.count:03d}_code{code:+d}_{vdd:g}v_{temp:g}c".replace("-", "m").replace("+", "p")
        deck = self.workdir / f"{name}.sp"
        deck.write_text(self.deck(code, vdd, temp))
        log = self.workdir / f"{name}.log"
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", str(deck)], stdout=output,
                                    stderr=subprocess.STDOUT, cwd=self.workdir).returncode
        text = log.read_text(errors="replace")
        if status != 0:
            raise BenchError(f"ngspice failed ({status}) on {deck}")
        return parse_reads(text, deck)

    def drift(self, code, vdd, temp):
        reads = self.run(code, vdd, temp)
        return trim.drift_from_reads(reads["first_read"], reads["second_read"]), reads


def parse_reads(text, source="log"):
    reads = {}
    for name in READ_NAMES:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} missing or repeated in {source}")
        reads[name] = float(found[0])
    return reads


def netlist_for_case(netlist, case, workdir):
    # the case wraps the real amplifier, which is renamed to legrim_ota1_core
    text = Path(netlist).read_text()
    renamed, count = re.subn(r"^(\.subckt\s+)legrim_ota1(\s)", r"\1legrim_ota1_core\2", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    renamed = re.sub(r"^(\.ends\s+)legrim_ota1\s*$", r"\1legrim_ota1_core", renamed,
                     flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError("legrim_ota1 not found once in the netlist")
    path = Path(workdir) / "netlist_case.spice"
    path.write_text(renamed + "\n" + Path(case).read_text())
    return str(path)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def trim_sample(bench):
    vdd, temp = TRIM_POINT
    windows = []

    def measure(code):
        drift, reads = bench.drift(code, vdd, temp)
        windows.append(reads)
        return drift

    result = trim.search(measure)
    untrimmed = trim.offset_from_drift(result.untrimmed_drift)
    at_trim = trim.offset_from_drift(result.drift)

    points = [TRIM_POINT] + RESIDUAL_POINTS
    outcomes = [bench.drift(result.code, *point) for point in points]
    repeat = outcomes[0][0] - result.drift
    if abs(repeat) > REPEAT_TOLERANCE:
        raise BenchError(f"two runs at code {result.code} differ by {repeat:.3g} V")
    residuals = [at_trim] + [trim.offset_from_drift(drift) for drift, _ in outcomes[1:]]
    windows += [reads for _, reads in outcomes]

    for (point_vdd, point_temp), (drift, _) in zip(RESIDUAL_POINTS, outcomes[1:]):
        label = f"{point_vdd:g}v_{point_temp:g}c".replace(".", "p").replace("-", "m")
        report(f"residual_{label}_mv", 1e3 * trim.offset_from_drift(drift))
    report("offset_untrimmed_mv", 1e3 * abs(untrimmed))
    report("offset_trimmed_mv", 1e3 * max(abs(value) for value in residuals))
    report("trim_code", result.code)
    report("trim_step_mv", 1e3 * trim.offset_from_drift(result.step))
    report("trim_out_of_range", int(result.out_of_range))
    report("trim_beyond_full_scale", int(result.beyond_full_scale))
    report("repeat_difference_mv", 1e3 * abs(repeat))
    report("window_cm_error_mv", 1e3 * max(abs(reads["window_cm_error"]) for reads in windows))
    report("tail_margin_v", min(reads["window_tail_margin"] for reads in windows))
    report("drift_reads", bench.count)
    return result


def sweep(bench, vdd, temp):
    by_code = {code: bench.drift(code, vdd, temp)[0] for code in SWEEP_CODES}
    for code in sorted(by_code):
        label = f"{code:+d}".replace("-", "m").replace("+", "p")
        report(f"drift_code_{label}_mv", 1e3 * by_code[code])
    slopes = [(by_code[0] - by_code[code]) / code for code in SWEEP_CODES if code]
    nominal = trim.A1 * trim.CAL_CYCLES * NOMINAL_STEP
    ordered = [by_code[code] for code in sorted(by_code)]
    monotonic = all(a > b for a, b in zip(ordered, ordered[1:]))
    report("drift_per_code_mv", 1e3 * sum(slopes) / len(slopes))
    report("drift_per_code_error_pct", 100 * max(abs(slope / nominal - 1) for slope in slopes))
    report("monotonic", int(monotonic))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m legrim.trim_bench")
    parser.add_argument("--sweep", action="store_true", help="cal drift against code at the corner")
    parser.add_argument("--case", help="netlist that wraps legrim_ota1 (renamed legrim_ota1_core)")
    args = parser.parse_args(argv)
    try:
        workdir = environment("SIGNOFF_DIR")
        header = plain_header(environment("SIGNOFF_HEADER"))
        netlist = environment("SIGNOFF_NETLIST")
        ota = "xint1.xota"
        if args.case:
            netlist = netlist_for_case(netlist, args.case, workdir)
            ota = "xint1.xota.xcore"
        bench = Bench(workdir, header, netlist, ota)
        if args.sweep:
            sweep(bench, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
        else:
            trim_sample(bench)
    except (BenchError, trim.TrimError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
