"""ringclock's benches: what every bench shares. The run folder as signoff lays it out,
the decks of bench/ with this run's parameters, and the ring's deck and tuning table,
which the ring, loop and model benches all measure.

Under signoff each run has its own folder ($SIGNOFF_DIR) holding header.spice (models,
temperature, the corner's parameters) and cells.spice (the leaf blocks); the decks in
bench/ include both, and ip/ring.sp and ip/ringclock.sp through ngspice's source path.
A simulation that fails, aborts or prints an error stops the bench with a non-zero exit.
"""
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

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


def cpu_seconds():
    """This process's and its waited-for children's user and system CPU, seconds."""
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def ngspice_batch(folder, name, env, minutes):
    """`ngspice -b NAME.sp` in folder (log NAME.log) with the environment env, for the
    scripts that run a deck outside signoff (bench/tb_*_mc.py); returns the log text.
    Raises BenchError on a non-zero exit, a log measure.check_log rejects, no 'RINGCLOCK
    DONE' line, or a run past `minutes`."""
    folder = Path(folder)
    with open(folder / f"{name}.log", "w") as log:
        try:
            rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = (folder / f"{name}.log").read_text()
    try:
        if rc != 0:
            raise measure.MeasureError(f"exit {rc}")
        measure.check_log(text)
        if "RINGCLOCK DONE" not in text:
            raise measure.MeasureError("the analysis did not finish")
    except measure.MeasureError as error:
        raise BenchError(f"{name}: ngspice failed ({error}); see {folder / name}.log") from None
    return text


def deck(name, **params):
    """A deck of bench/ with its .param defaults replaced by this run's values."""
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    lines = "\n".join(f".param {key}={value}" for key, value in params.items())
    # The last .param wins in ngspice: this run's values go right before .end.
    return with_lines(text, lines)


def with_lines(text, lines):
    """A deck with `lines` added just before its .end (taken as they are: no regex escapes)."""
    return re.sub(r"(?im)^\.end\s*$", lambda _: lines + "\n.end", text, count=1)


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(5)}


def window(run):
    """VLO and VHI as the bias block makes them at this corner (operating point)."""
    text = run.ngspice("window", deck("ring_window"), minutes=2, transient=False)
    got = measure.parse_figures(text)
    return got["vlo"], got["vhi"], got["vsw"]


def ring_point(band, volt):
    """The commands that set one point (alterparam takes one parameter a command)."""
    return [f"alterparam {key} = {value}" for key, value in {**band_bits(band), "vc": f"{volt:.5f}"}.items()]


def ring_deck(steps, last="echo RINGCLOCK DONE"):
    """bench/ring_tune.sp with a .control block: for each (band, VCTRL, lines) the point is
    set, the circuit reset and the lines run; then `last`."""
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band, volt, lines in steps:
        control += [*ring_point(band, volt), "reset", *lines]
    control += [last, ".endc"]
    body = (ROOT / "bench" / "ring_tune.sp").read_text()
    return with_lines(body, "\n".join(control))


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
        # agrees within 130 ppm with the 2-5 ns window at tt and ss_cold (doc/runtime.md)
        late = t >= 0.25 * t[-1]
        edges = measure.crossings(t[late], diff[late], 0.0, "rise")
        if len(edges) < 3:             # two periods at least: 1.12 GHz gives 3 edges in 3 ns
            raise BenchError(f"ring does not oscillate at band {band}, VCTRL {volt:.3f} V")
        rows.append((band, volt, measure.frequency(edges)))
    return rows


# ---------------------------------------------------------------- the ring bench's table

# Each point runs from its own operating point and .ic kick: the operating point (about
# 0.6 s of CPU) sets the replica bias loop's VBP for the point at once, whereas a step of
# VCTRL inside one run leaves that loop 1.3-2 ns to settle, longer than the 1 ns start-up
# (doc/failures.md, ring bench). The run pauses at looks and goes on only until its read
# has settled, so a fast band stops at 2 ns; a fixed run had to last for the slowest point.
# The split gate (200 ppm) sits under the 1-4 ns reads' own worst split (173 ppm at tt,
# 237 ppm at ss_cold), which no check held before.
RING_FROM = 1e-9        # start-up from the .ic kick, never read (first edge by 0.6 ns at 1.12 GHz)
RING_LOOKS = [t * 1e-9 for t in (2.0, 2.25, 2.5, 2.75, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0)]  # the last: the run's end
# A look reads the last RING_WINDOW of the run (from RING_FROM up to 5 ns): a point still
# drifting at 5 ns is judged on its late periods, not on its start. In CI at ss_hot band 0
# at VLO read from 1 ns was -256 ppm split at 8 ns, and at ff_hot band 31 at VHI +500 ppm.
RING_WINDOW = 4e-9
RING_PERIODS = 3        # periods read at least (1.12 GHz, band 0 at VLO, ss_cold: to 3.7 ns)
RING_SPLIT_PPM = 200.0  # the read's first and second half agree within this: the ring has settled


def ring_read(t, diff, t_from):
    """The ring's frequency from the rising zero crossings of its differential tap after
    t_from: (f_hz, split_ppm, periods). f is over every whole period read; split_ppm is the
    frequency over the second half of those periods less that over the first half, in ppm
    of f (a ring still settling shows it). Raises MeasureError on a garbled waveform or
    fewer than two periods."""
    t, diff = np.asarray(t, dtype=float), np.asarray(diff, dtype=float)
    if t.shape != diff.shape or t.ndim != 1:
        raise measure.MeasureError(f"ring_read: {t.shape} times against {diff.shape} values")
    late = t >= t_from
    edges = measure.crossings(t[late], diff[late], 0.0, "rise")
    periods = len(edges) - 1
    if periods < 2:
        raise measure.MeasureError(f"ring_read: {max(periods, 0)} periods after {t_from:.3e} s, need 2")
    f = measure.frequency(edges)
    m = periods // 2
    first, second = measure.frequency(edges[:m + 1]), measure.frequency(edges[m:])
    return f, (second - first) / f * 1e6, periods


def tap_swing(t, diff, t_from):
    """The tap's amplitude and slope over the whole periods of a differential tap after
    t_from: (amp_v, a_d_v_per_rad, f_hz). amp_v is half the peak-to-peak; a_d is the mean
    magnitude of dv/dt at the rising and falling zero crossings (from the two samples
    about each) over 2 pi f, the sampler's gain per radian of phase. Raises MeasureError
    on a garbled waveform or fewer than two whole periods."""
    t, diff = np.asarray(t, dtype=float), np.asarray(diff, dtype=float)
    if t.shape != diff.shape or t.ndim != 1 or not np.all(np.isfinite(diff)):
        raise measure.MeasureError(f"tap_swing: {t.shape} times against {diff.shape} values")
    late = t >= t_from
    t, v = t[late], diff[late]
    rises = measure.crossings(t, v, 0.0, "rise")
    if len(rises) < 3:
        raise measure.MeasureError(f"tap_swing: {max(len(rises) - 1, 0)} periods after {t_from:.3e} s, need 2")
    f = measure.frequency(rises)
    whole = (t >= rises[0]) & (t <= rises[-1])
    amp = (v[whole].max() - v[whole].min()) / 2
    slopes = []
    for k in range(len(t) - 1):
        if rises[0] <= t[k] < rises[-1] and (v[k] < 0) != (v[k + 1] < 0):
            slopes.append(abs(v[k + 1] - v[k]) / (t[k + 1] - t[k]))
    return amp, float(np.mean(slopes)) / (2 * np.pi * f), f


def read_from(look):
    """Where a look's read starts: RING_FROM, or RING_WINDOW before the look once that is later."""
    return max(RING_FROM, look - RING_WINDOW)


def ring_settled(read):
    """True once a read (f, split_ppm, periods) holds RING_PERIODS and agrees with itself."""
    _, split, periods = read
    return periods >= RING_PERIODS and abs(split) <= RING_SPLIT_PPM


class NgspicePipe:
    """One ngspice process in pipe mode (`ngspice -p`) on a deck written to NAME.sp in the
    run folder; its output goes to NAME.log. send() writes commands; wait(marker) reads
    to a line equal to marker within the time left and judges the log so far (a check
    that can't run fails). The ring bench's points and the loop bench's lock run use it."""

    def __init__(self, run, name, text, minutes):
        self.run, self.name, self.minutes = run, name, minutes
        self.start = time.monotonic()
        (run.dir / f"{name}.sp").write_text(text)
        self.log = open(run.dir / f"{name}.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=run.dir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for line in self.proc.stdout:
            self.log.write(line)
            self.log.flush()
            self.lines.put(line)
        self.lines.put(None)

    def send(self, cmds):
        self.proc.stdin.write("\n".join(cmds) + "\n")
        self.proc.stdin.flush()

    def wait(self, marker):
        """Reads to the line `marker`; returns the log so far, judged by measure.check_log."""
        path = self.run.dir / f"{self.name}.log"
        while True:
            left = self.minutes * 60 - (time.monotonic() - self.start)
            try:
                line = self.lines.get(timeout=max(left, 1))
            except queue.Empty:
                raise BenchError(f"{self.name}: ngspice ran past {self.minutes} minutes") from None
            if line is None:
                raise BenchError(f"{self.name}: ngspice ended before '{marker}'; see {path}")
            if line.strip() == marker:
                break
        text = path.read_text()
        try:
            measure.check_log(text, analysis=False)
        except measure.MeasureError as error:
            raise BenchError(f"{self.name}: ngspice failed ({error}); see {path}") from None
        return text

    def cpu_seconds(self):
        """ngspice's user and system CPU so far (from /proc; the process still runs)."""
        fields = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self, last=()):
        """Sends `last` and quit, waits for the process (kills it past a minute) and the log."""
        if self.proc.poll() is None:
            try:
                self.send([*last, "quit"])
                self.proc.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.reader.join(timeout=30)                      # the log's last lines
        self.log.close()


class RingPipe(NgspicePipe):
    """bench/ring_tune.sp in an NgspicePipe: point() sets a (band, VCTRL), resets the
    circuit and runs it from its operating point and kick to each look of RING_LOOKS in
    turn (`stop when`, `resume`) until the read has settled; its log is NAME.log."""

    def __init__(self, run, name, minutes):
        super().__init__(run, name, ring_deck([], last="echo RINGCLOCK READY"), minutes)
        self.marks = 0
        self.wait("RINGCLOCK READY")

    def _send(self, cmds):
        """Sends the commands and a marker echo; waits for the marker; judges the log so far."""
        self.marks += 1
        marker = f"RINGCLOCK MARK {self.marks}"
        self.send([*cmds, f"echo {marker}"])
        self.wait(marker)

    def point(self, band, volt, path):
        """Runs one point to the first look at which its read has settled; returns the read
        (f_hz, split_ppm, periods) and the look's time. Raises if it never settles."""
        wrdata = f"wrdata {path.name} v(p0) v(n0)"
        cmds = ["delete all", "destroy all", *ring_point(band, volt), "reset"]
        for k, look in enumerate(RING_LOOKS):
            if k == 0:
                cmds += [f"stop when time > {look:.4e}", f"tran 1p {RING_LOOKS[-1]:.4e} 0 2p", wrdata]
            else:
                cmds += ["delete all", f"stop when time > {look:.4e}", "resume", wrdata]
            self._send(cmds)
            cmds = []
            wave = measure.read_wrdata(path, ["time", "v(p0)", "v(n0)"])
            # a stop lands on the first step past its time; the last look is the run's end
            if wave["time"][-1] < look * (1 - 1e-9):
                raise BenchError(f"{self.name}: band {band}, VCTRL {volt:.3f} V reached "
                                 f"{wave['time'][-1]:.4e} s, not {look:.4e} s")
            try:
                read = ring_read(wave["time"], wave["v(p0)"] - wave["v(n0)"], read_from(look))
            except measure.MeasureError:
                if look < RING_LOOKS[-1]:
                    continue                    # under two periods yet
                raise BenchError(f"ring does not oscillate at band {band}, VCTRL {volt:.3f} V") from None
            if ring_settled(read):
                return read, wave["time"][-1]
        raise BenchError(f"ring at band {band}, VCTRL {volt:.3f} V has not settled by {RING_LOOKS[-1]:.1e} s: "
                         f"{read[2]} periods read, halves {read[1]:+.0f} ppm apart "
                         f"(at least {RING_PERIODS} periods within {RING_SPLIT_PPM:.0f} ppm)")

    def close(self):
        super().close(last=["echo RINGCLOCK DONE"])


def ring_sweep(run, points, tag, jobs=1, minutes=50):
    """The ring bench's table: each (band, VCTRL) of `points` read until settled, shared among
    `jobs` ngspice processes. Returns a list of (band, vctrl, f_hz, split_ppm, t_end_s)."""
    points = list(points)
    found, errors = {}, []

    def work(j):
        name = tag if jobs == 1 else f"{tag}{j}"
        pipe = None
        try:
            pipe = RingPipe(run, name, minutes)
            for k, (band, volt) in enumerate(points):
                if errors:
                    break                       # another process has failed: the table is lost
                if k % jobs == j:
                    (f, split, _), t_end = pipe.point(band, volt, run.dir / f"{tag}_{k:03d}.txt")
                    found[k] = (band, volt, f, split, t_end)
        except (BenchError, measure.MeasureError, OSError) as error:
            errors.append(error)
        finally:
            if pipe is not None:
                pipe.close()
                run.seconds[name] = time.monotonic() - pipe.start
        if not errors and "RINGCLOCK DONE" not in (run.dir / f"{name}.log").read_text():
            errors.append(BenchError(f"{name}: ngspice did not finish; see {run.dir / name}.log"))

    threads = [threading.Thread(target=work, args=(j,)) for j in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise BenchError(str(errors[0]))
    return [found[k] for k in range(len(points))]


def bias_nodes(path=ROOT / "ip" / "bias.sp"):
    """The bias block's own nets: every net of its device lines (R, C: two; N, M: four)
    that is not one of the subcircuit's ports or ground. Fails on a line it can't read."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+bias\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{path}: no '.subckt bias' ... '.ends'")
    ports = {p.lower() for p in body.group(1).split()}
    nets = []
    for line in body.group(2).splitlines():
        tokens = line.split("$", 1)[0].split()
        if not tokens or tokens[0][0] in "*+":
            continue
        count = {"r": 2, "c": 2, "n": 4, "m": 4}.get(tokens[0][0].lower())
        if count is None or len(tokens) < count + 1:
            raise BenchError(f"{path}: can't read the nets of '{line.strip()}'")
        nets += [t.lower() for t in tokens[1:count + 1]]
    return sorted({n for n in nets if n not in ports and n not in ("0", "vss", "vdd")})


def ring_bias_point(run, band, vc):
    """VHIG, VSW, VBN and the bias block's own nets at the ring's operating point (band,
    VCTRL), for the loop's initial conditions: from zero, VSW's ladder takes 200 ns to
    settle and the bias reference's amplifier 0.17-0.49 us (ip/bias.sp), longer than the
    loop's runs. Returns {"vhig": v, "vsw": v, "bias": {net: v}} (VBN under "vbn")."""
    nodes = {"vhig": "xring.vhig", "vsw": "vsw"}
    inner = {"vbn": "vbn", **{f"b_{n}": f"xbias.{n}" for n in bias_nodes()}}
    lines = ["op"] + [line for name, node in {**nodes, **inner}.items()
                      for line in (f"let {name}_v = v({node})", f"echo {name} = $&{name}_v")]
    log = run.ngspice("ringop", ring_deck([(band, vc, lines)]), minutes=10, transient=False)
    out = {name: figure(log, name) for name in nodes}
    out["bias"] = {node: figure(log, name) for name, node in inner.items()}
    return out


def bias_ic(values, prefix=""):
    """A .ic line presetting the bias block's nets (ring_bias_point's "bias"), the block's
    instance under `prefix` (for instance "xpll.")."""
    if not values:
        raise BenchError("no bias operating point to preset")
    return ".ic " + " ".join(f"v({prefix}{node})={v:.5f}" for node, v in sorted(values.items()))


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
