"""ringclock's benches: what every bench shares. The run folder as signoff lays it out,
the decks of bench/ with this run's parameters, and the ring's deck and tuning table,
which the ring, loop and model benches all measure.

Under signoff each run has its own folder ($SIGNOFF_DIR) holding header.spice (models,
temperature, the corner's parameters) and cells.spice (the leaf blocks); the decks in
bench/ include both, and ip/ring.sp and ip/ringclock.sp through ngspice's source path.
A simulation that fails, aborts or prints an error stops the bench with a non-zero exit.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from bench import measure  # noqa: E402

KIT = "asap7"
F_REF = 250e6          # reference, Hz
N_LOCK = 16            # the locked run's ratio: 16 x 250 MHz = 4.0 GHz
F_TARGET = N_LOCK * F_REF
BANDS = range(32)


class BenchError(Exception):
    pass


class Run:
    """One corner's run folder, as signoff lays it out."""

    def __init__(self):
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BenchError(f"not run by signoff: {missing} is not set "
                             "(use: signoff sim signoff/ringclock.toml BENCH --corner tt)") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        # The decks include header.spice and cells.spice from the run folder.
        for name, path in (("header.spice", self.header), ("cells.spice", self.netlist)):
            if (self.dir / name).resolve() != path.resolve():
                (self.dir / name).write_text(path.read_text())
        self.seconds = {}

    def ngspice(self, name, deck, minutes, transient=True):
        """Runs one deck in the run folder; returns its log text, or raises on any failure."""
        return self.ngspice_many({name: deck}, minutes, transient)[name]

    def ngspice_many(self, decks, minutes, transient=True, judge=None):
        """Runs several decks side by side (one thread each); returns {name: log text}.
        Each log is judged by measure.check_log, or by `judge(text)` where a bench gives one
        (it must raise measure.MeasureError on a failed run)."""
        if judge is None:
            def judge(text):
                measure.check_log(text, analysis=transient)
        start, procs = time.monotonic(), {}
        for name, text in decks.items():
            (self.dir / f"{name}.sp").write_text(text)
            log = open(self.dir / f"{name}.log", "w")
            procs[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.dir, stdout=log,
                                            stderr=subprocess.STDOUT), log)
        logs = {}
        try:
            for name, (proc, log) in procs.items():
                left = minutes * 60 - (time.monotonic() - start)
                try:
                    proc.wait(timeout=max(left, 1))
                except subprocess.TimeoutExpired:
                    raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
                log.close()
                self.seconds[name] = time.monotonic() - start
                text = (self.dir / f"{name}.log").read_text()
                # known-traps: an aborted run can exit 0, so the log is judged as well
                if proc.returncode != 0:
                    raise BenchError(f"{name}: ngspice exited with {proc.returncode}; "
                                     f"see {self.dir / name}.log")
                try:
                    judge(text)
                except measure.MeasureError as error:
                    raise BenchError(f"{name}: ngspice failed ({error}); see {self.dir / name}.log") from None
                if "RINGCLOCK DONE" not in text:
                    raise BenchError(f"{name}: the analysis did not finish; see {self.dir / name}.log")
                logs[name] = text
        finally:
            for proc, log in procs.values():
                if proc.poll() is None:
                    proc.kill()
                log.close()
        return logs


def deck(name, **params):
    """A deck of bench/ with its .param defaults replaced by this run's values."""
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    lines = "\n".join(f".param {key}={value}" for key, value in params.items())
    # The last .param wins in ngspice: this run's values go right before .end.
    return re.sub(r"(?im)^\.end\s*$", lines + "\n.end", text, count=1)


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


def window(run):
    """VLO and VHI as the bias block makes them at this corner (operating point)."""
    text = run.ngspice("window", deck("ring_window"), minutes=2, transient=False)
    got = measure.parse_figures(text)
    return got["vlo"], got["vhi"], got["vsw"]


def ring_deck(steps):
    """bench/ring_tune.sp with a .control block: for each (band, VCTRL, lines) the point is
    set (alterparam takes one parameter a command), the circuit reset and the lines run."""
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band, volt, lines in steps:
        control += [f"alterparam {key} = {value}" for key, value in {**band_bits(band), "vc": f"{volt:.5f}"}.items()]
        control += ["reset", *lines]
    control += ["echo RINGCLOCK DONE", ".endc"]
    body = (ROOT / "bench" / "ring_tune.sp").read_text()
    return re.sub(r"(?im)^\.end\s*$", "\n".join(control) + "\n.end", body, count=1)


def ring_table(run, bands, volts, tag, t_stop="5n", jobs=1):
    """Frequency of the loaded ring at each (band, VCTRL): a list of (band, vctrl, f_hz).
    The points are shared among `jobs` ngspice processes."""
    points = [(band, volt) for band in bands for volt in volts]
    decks = {}
    for j in range(jobs):
        steps = [(band, volt, [f"tran 1p {t_stop} 0 2p", f"wrdata {tag}_{k:03d}.txt v(p0) v(n0)", "destroy all"])
                 for k, (band, volt) in enumerate(points) if k % jobs == j]
        decks[tag if jobs == 1 else f"{tag}{j}"] = ring_deck(steps)
    run.ngspice_many(decks, minutes=50)
    rows = []
    for k, (band, volt) in enumerate(points):
        wave = measure.read_wrdata(run.dir / f"{tag}_{k:03d}.txt", ["time", "v(p0)", "v(n0)"])
        t, diff = wave["time"], wave["v(p0)"] - wave["v(n0)"]
        # past the start-up from .ic: the first edge comes by 0.6 ns and the amplitude has
        # settled within 1 ns (band 0 at VLO, ss_cold, 1.12 GHz); from 1 ns the frequency
        # agrees within 130 ppm with the 2-5 ns window at tt and ss_cold (docs/runtime.md)
        late = t >= 0.25 * t[-1]
        edges = measure.crossings(t[late], diff[late], 0.0, "rise")
        if len(edges) < 3:             # two periods at least: 1.12 GHz gives 3 edges in 3 ns
            raise BenchError(f"ring does not oscillate at band {band}, VCTRL {volt:.3f} V")
        rows.append((band, volt, measure.frequency(edges)))
    return rows


def ring_bias_point(run, band, vc):
    """VHIG and VSW at the ring's operating point (band, VCTRL), for the loop's initial
    conditions: from zero, VSW's ladder takes 400 ns to settle."""
    nodes = {"vhig": "xring.vhig", "vsw": "vsw"}
    lines = ["op"] + [line for name, node in nodes.items()
                      for line in (f"let {name}_v = v({node})", f"echo {name} = $&{name}_v")]
    log = run.ngspice("ringop", ring_deck([(band, vc, lines)]), minutes=10, transient=False)
    return {name: figure(log, name) for name in nodes}


def figure(text, name):
    """One `name = number` line of a log; raises if it is missing or not a number."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the log has {len(found)} lines '{name} = ...', not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"'{name} = {found[0]}' is not a number") from None




# ---------------------------------------------------------------- edges in a waveform

def edges(wave, name, level, direction="rise"):
    return measure.crossings(wave["time"], wave[name], level, direction)


def diff_edges(wave, p, n):
    return measure.crossings(wave["time"], wave[p] - wave[n], 0.0, "rise")


def after(times, t):
    later = times[times > t]
    if not len(later):
        raise BenchError(f"no edge after {t:.3e} s")
    return later[0]


# ---------------------------------------------------------------- mismatch

def finfet_line(tokens):
    """True for a FinFET instance line of a leaf: N<name> d g s b <nmos_*|pmos_*> ..."""
    return (len(tokens) >= 6 and tokens[0][:1] in "Nn"
            and re.match(r"[np]mos_", tokens[5], re.I) is not None)


def mismatch_copies(netlist, cells, sigma, rng, tag):
    """Copies of the subcircuits `cells` of a netlist, renamed NAME_tag, with one threshold
    draw (delvtrand, normal with `sigma` volts) on each FinFET line: the specification's
    mismatch, one draw a transistor line. Calls between the copied cells are renamed too;
    kit cells they call stay shared and unmatched."""
    blocks = dict(re.findall(r"(?ims)^\.subckt\s+(\S+)\b(.*?^\.ends\b[^\n]*)", netlist))
    blocks = {name.lower(): (name, body) for name, body in blocks.items()}
    out = []
    for cell in cells:
        if cell.lower() not in blocks:
            raise BenchError(f"mismatch: no subcircuit {cell} in the netlist")
        name, body = blocks[cell.lower()]
        lines = []
        for line in f".subckt {name}{body}".splitlines():
            tokens = line.split()
            if tokens and tokens[0].lower() in (".subckt", ".ends"):
                line = re.sub(rf"(?i)^(\S+\s+){re.escape(name)}\b", rf"\g<1>{name}_{tag}", line)
            elif finfet_line(tokens):
                if any(t.lower().startswith("delvtrand") for t in tokens):
                    raise BenchError(f"mismatch: {tokens[0]} of {name} has a delvtrand already")
                line = f"{line} delvtrand={rng.normal(0.0, sigma):.6f}"
            elif tokens and tokens[0][:1] in "Xx":
                called = [t for t in tokens[1:] if "=" not in t][-1]
                if called.lower() in (c.lower() for c in cells):
                    line = re.sub(rf"(?i)\b{re.escape(called)}\b", f"{called}_{tag}", line)
            lines.append(line)
        out.append("\n".join(lines))
    return "\n".join(out) + "\n"


def main(bench, argv):
    """Runs one bench function as a command: usage and kit checks, errors as exit 1."""
    try:
        if len(argv) != 1:
            raise BenchError(f"usage: {Path(argv[0]).name} (no arguments; run by signoff)")
        kit = os.environ.get("RINGCLOCK_KIT", KIT)
        if kit != KIT:
            raise BenchError(f"unknown kit {kit!r}: this IP is built on {KIT} only")
        bench(Run())
    except (BenchError, measure.MeasureError) as error:
        print(f"ringclock bench: {error}", file=sys.stderr)
        sys.exit(1)
