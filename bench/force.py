#!/usr/bin/env python3
"""Bench `force`: the logic's force codes on the transistor filter. rtl/ringclock_ctrl runs
in Icarus (bench/force_tb.sv) from reset through PRE, band search and FAIL: a dead ring
(band search's count sees no CNTCK edge, cal_fail), NSEL written in FAIL (band search
again, FAIL again) and a live ring at N f_ref (band search's five trials, then the trim).
Each distinct (frc[1:0], pre, pcal) the logic drives in PRE, BAND and FAIL goes on lpf with
the bias block (bench/tb_force.sp), from VCTRL and C1's plate at 0.6 V and at 0.1 V, and
VCTRL is read against the node voltage of the tap the logic means: in BAND and FAIL 8
reference cycles after the code's edge, in PRE at the end of PRE as the logic holds it.
Prints each state's codes and error, and vctrl_err_mv, the largest over all."""
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import measure  # noqa: E402
from bench.run import ROOT, BenchError, cpu_seconds, deck, main, with_lines  # noqa: E402

# The tap the logic means in each state (rtl/README.md, Sequence: "PRE, FRC VMID", band
# search "FRC VMID"; FAIL keeps the force of PRE and band search).
MEANT = {"PRE": "VMID", "BAND": "VMID", "FAIL": "VMID"}
TAPS = ("VLO", "VMID", "VHI")
# the states each path of bench/force_tb.sv must pass through
PATHS = {"dead": ("PRE", "BAND", "FAIL"), "restart": ("BAND", "FAIL"), "live": ("PRE", "BAND")}
STARTS_V = (0.6, 0.1)  # VCTRL and C1's plate at the code's edge: above VHI, below VLO
T_REF = 4e-9
T_CODE = 1.01e-9       # the code's edge in tb_force.sp, 50 %
SETTLE_CYCLES = 8      # lpf's force settling (ip/lpf.sp)
# Largest step. At 10 ps the run stopped on the code's edge (PRE with FRC 01 from 0.6 V:
# "timestep too small", node vhi) at ff_cold under trap and at tt under gear; at 5 ps
# (trap) every code of both trees' logic ran at all five corners.
T_MAX = 5e-12
# When VCTRL is read, in reference cycles after the code's edge. PRE also precharges C1
# (plate within 2 mV in 50-175 ns, ip/lpf.sp), with VCTRL tied to the plate through R:
# it is read at the end of PRE, its length counted in the trace (the reset's cycles left out).
READ = {"PRE": "dwell", "BAND": SETTLE_CYCLES, "FAIL": SETTLE_CYCLES}

Code = namedtuple("Code", "frc pre pcal")          # frc as FRC1 FRC0, 0..3
Record = namedtuple("Record", "path cycle state code")

_LINE = re.compile(r"^force (\w+) (\d+) (\w+) ([01]{2}) ([01]) ([01])$")


def parse_trace(text):
    """The testbench's lines, `force PATH CYCLE STATE FRC PRE PCAL` and a last `force end`,
    as Records. Any other line (x or z on an output, a simulator message) is an error."""
    records, ended = [], False
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise BenchError(f"force_tb line {n}: {line!r} after 'force end'")
        if line == "force end":
            ended = True
            continue
        m = _LINE.match(line)
        if not m:
            raise BenchError(f"force_tb line {n}: can't read {line!r}")
        path, cycle, state, frc, pre, pcal = m.groups()
        records.append(Record(path, int(cycle), state, Code(int(frc, 2), int(pre), int(pcal))))
    if not ended:
        raise BenchError("force_tb: no 'force end' line: the run did not finish")
    return records


def codes_by_state(records):
    """{state: sorted codes} over MEANT's states. Raises where a path of PATHS is missing or
    misses one of its states."""
    seen = {}
    for r in records:
        seen.setdefault(r.path, set()).add(r.state)
    for path, states in PATHS.items():
        missing = [s for s in states if s not in seen.get(path, set())]
        if missing:
            raise BenchError(f"force_tb: path {path} never reached {', '.join(missing)}")
    codes = {s: sorted({r.code for r in records if r.state == s}) for s in MEANT}
    for state, got in codes.items():
        if not got:
            raise BenchError(f"force_tb: state {state} never reached")
    return codes


def rtl_trace(run, minutes=2):
    """Builds rtl/*.sv with bench/force_tb.sv in the run folder and runs it; the trace text."""
    out = run.dir / "force_rtl"
    out.mkdir(exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {ROOT / 'rtl'}")
    steps = [("build", ["iverilog", "-g2012", "-s", "force_tb", "-o", str(out / "force_tb.vvp"),
                        str(ROOT / "bench" / "force_tb.sv"), *map(str, sources)]),
             ("run", ["vvp", "-n", str(out / "force_tb.vvp")])]
    for name, cmd in steps:
        try:
            done = subprocess.run(cmd, cwd=out, capture_output=True, text=True, timeout=minutes * 60)
        except FileNotFoundError as error:
            raise BenchError(f"force_tb {name}: {error}") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"force_tb {name}: ran past {minutes} minutes") from None
        (out / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"force_tb {name}: exit {done.returncode}; see {out / name}.log")
    return done.stdout


def dwell(records, state):
    """The fewest cycles `state` lasts in one stretch that ends inside a path (a stretch
    cut off by the path's end is not counted); raises when no stretch ends."""
    runs, last, count = [], None, 0
    for r in records:
        here = (r.path, r.state)
        if here == last:
            count += 1
            continue
        if last is not None and last[1] == state and last[0] == r.path:
            runs.append(count)
        last, count = here, 1
    if not runs:
        raise BenchError(f"force_tb: state {state} never ends within a path: no dwell to read at")
    return min(runs)


def read_cycles(records):
    """{state: cycles after the code's edge at which VCTRL is read} from READ and the trace."""
    return {s: dwell(records, s) if READ[s] == "dwell" else READ[s] for s in MEANT}


def sim_points(codes, reads):
    """(code, start, read cycles) for every distinct code over the states, from each start;
    a code is read at each state's cycles that drives it, and at SETTLE_CYCLES."""
    distinct = sorted({c for got in codes.values() for c in got})
    points = []
    for code in distinct:
        cycles = tuple(sorted({SETTLE_CYCLES, *(reads[s] for s in MEANT if code in codes[s])}))
        points += [(code, start, cycles) for start in STARTS_V]
    return points


NODES = {"vctrl": "VCTRL", **{t.lower(): t for t in TAPS}, "plate": "xlpf.PLATE"}


def control(points):
    """The control block: each point set, the circuit reset, run past its last read and read."""
    lines = [".control", "set num_threads=1"]
    for k, (code, start, cycles) in enumerate(points):
        params = {"f1": code.frc >> 1, "f0": code.frc & 1, "pr": code.pre, "pc": code.pcal, "vs": start}
        lines += [f"alterparam {key}={value}" for key, value in params.items()]
        lines += ["reset", f"tran 1p {T_CODE + max(cycles) * T_REF + 0.5e-9:.5e} 0 {T_MAX:.0e}"]
        for c in cycles:
            lines += [f"meas tran p{k}_{c}_{name} FIND v({node}) AT={T_CODE + c * T_REF:.5e}"
                      for name, node in NODES.items()]
        lines.append("destroy all")
    return lines + ["rusage time", "echo RINGCLOCK DONE", ".endc"]


def point_volts(log, points):
    """{(code, start, cycles): {node: volts}} from the deck's log; raises on a missing reading."""
    figs = measure.parse_figures(log)
    out = {}
    for k, (code, start, cycles) in enumerate(points):
        for c in cycles:
            volts = {}
            for name in NODES:
                key = f"p{k}_{c}_{name}"
                if key not in figs:
                    raise BenchError(f"tb_force: no reading {key} in the log")
                volts[name] = figs[key]
            out[(code, start, c)] = volts
    return out


def figures(codes, reads, volts):
    """The bench's figures as (name, value) in print order: per state its codes, the cycles
    it is read at and the largest |VCTRL - meant tap| (mV) over its codes and starts (and
    at SETTLE_CYCLES where it is read later); then vctrl_err_mv, the largest over the states."""
    lines, worst = [], 0.0

    def err(state, code, c):
        tap = MEANT[state].lower()
        return max(abs(volts[(code, v, c)]["vctrl"] - volts[(code, v, c)][tap]) for v in STARTS_V) * 1e3

    for state in MEANT:
        key = state.lower()
        lines.append((f"codes_{key}", len(codes[state])))
        for j, code in enumerate(codes[state]):
            tail = "" if j == 0 else f"_{j + 1}"
            lines += [(f"frc_{key}{tail}", code.frc), (f"pre_{key}{tail}", code.pre),
                      (f"pcal_{key}{tail}", code.pcal)]
        lines.append((f"read_{key}_cycles", reads[state]))
        e = max(err(state, code, reads[state]) for code in codes[state])
        lines.append((f"err_{key}_mv", e))
        if reads[state] != SETTLE_CYCLES:
            lines.append((f"err_{key}_at{SETTLE_CYCLES}_mv",
                          max(err(state, code, SETTLE_CYCLES) for code in codes[state])))
        worst = max(worst, e)
    lines.append(("vctrl_err_mv", worst))
    return lines


def bench_force(run):
    records = parse_trace(rtl_trace(run))
    codes, reads = codes_by_state(records), read_cycles(records)
    points = sim_points(codes, reads)
    log = run.ngspice("force", with_lines(deck("tb_force"), "\n".join(control(points))), minutes=5)
    volts = point_volts(log, points)
    for name, value in figures(codes, reads, volts):
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    # each read, for the record: VCTRL, the taps and C1's plate
    for (code, start, c), v in volts.items():
        print(f"# frc {code.frc:02b} pre {code.pre} pcal {code.pcal}, from {start} V, cycle {c}: "
              + ", ".join(f"{NODES[n]} {v[n]:.4f}" for n in NODES) + " V")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main(bench_force, sys.argv)
