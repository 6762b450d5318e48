"""The project's structural tests over the leaf netlists (ip/<cell>.sp).

Each leaf listed in signoff/ringclock.toml ([library] cells) holds exactly one
subcircuit made of FinFETs, kit standard cells or other leaves, R and C only; every
net but VDD, VSS and 0 carries one wire load of at least 0.15 fF; no device is split
into parallel lines (DR-11). The checker is tested on the planted cases in
tests/cases/leaf_*.sp first.
"""
import functools
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = ROOT / "signoff" / "ringclock.toml"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"

MODELS = {f"{t}mos_{v}" for t in "np" for v in ("lvt", "rvt", "slvt", "sram")}
FINFET_PARAMS = {"nfin", "m"}
SUPPLIES = {"vdd", "vss", "0"}
KIT_SUFFIX = "_asap7_75t_r"
CW_MIN = 0.15e-15

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM_RE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
_TOK_RE = re.compile(r"\{[^}]*\}|\S+")


def spice_number(s):
    """A SPICE literal (10k, 0.15f, 2e-15, 1meg) as a float; None if it is not one."""
    m = _NUM_RE.match(s.strip())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def scaled_value(tok, scale):
    """The number in `{<number>*<scale>}`, or None if tok is not of that form."""
    m = re.fullmatch(r"\{\s*([^*{}\s]+)\s*\*\s*" + scale + r"\s*\}", tok, re.I)
    return spice_number(m.group(1)) if m else None


def read_cards(path):
    """(line number, card text) with comments dropped and '+' lines joined."""
    cards = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not cards:
                raise ValueError(f"{path}:{n}: continuation line with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line.lstrip()[1:].strip())
        else:
            cards.append((n, line.strip()))
    return cards


def commented_cards(path):
    """Line numbers of cards with a comment beside them: `$` or `;` on one of the card's
    lines, or a `*` comment line directly above the run of like cards (same first
    letter, no blank line between) that the card belongs to."""
    ok, cur, group = set(), None, None
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        s = raw.strip()
        if s.startswith("*"):
            group = "*" if s.strip("*-= ") else None
            continue
        if not s:
            group = None
            continue
        inline = bool(re.search(r"[$;]\s*\S", raw))
        if s.startswith("+"):
            if inline and cur is not None:
                ok.add(cur)
            continue
        cur, letter = n, s[0].upper()
        if group == "*":
            group = letter
        elif group != letter:
            group = None
        if inline or group is not None:
            ok.add(n)
    return ok


def tokens(card):
    """Split a card into tokens, keeping {...} whole and `key = value` as `key=value`."""
    return _TOK_RE.findall(re.sub(r"\s*=\s*", "=", card))


def subckt_ports(path):
    """{name: port count} of every .subckt in a file (lower-case names)."""
    ports = {}
    for _, card in read_cards(path):
        t = tokens(card)
        if t[0].lower() == ".subckt":
            ports[t[1].lower()] = len([x for x in t[2:] if "=" not in x])
    return ports


def check_leaf(path, cell, kit_pins, leaf_pins, parent=False):
    """Every rule the leaf breaks, as a list of messages (empty: the leaf is clean).

    kit_pins and leaf_pins map lower-case cell names to their port counts. A parent
    (ring, ringclock) is held to the same rules except that its nets may take their
    wire loads from the leaves' ports.
    """
    bad = []
    try:
        cards = read_cards(path)
    except (OSError, ValueError) as e:
        return [str(e)]
    heads = [(n, tokens(c)) for n, c in cards]
    opens = [i for i, (_, t) in enumerate(heads) if t[0].lower() == ".subckt"]
    ends = [i for i, (_, t) in enumerate(heads) if t[0].lower() == ".ends"]
    if len(opens) != 1 or len(ends) != 1 or ends[0] < opens[0]:
        return [f"{len(opens)} .subckt and {len(ends)} .ends cards; need one pair"]
    i0, i1 = opens[0], ends[0]
    name = heads[i0][1][1] if len(heads[i0][1]) > 1 else ""
    if name.lower() != cell.lower():
        bad.append(f".subckt is named {name!r}, not {cell!r}")
    if len(heads[i1][1]) > 1 and heads[i1][1][1].lower() != cell.lower():
        bad.append(f".ends names {heads[i1][1][1]!r}, not {cell!r}")
    for n, t in heads[:i0] + heads[i1 + 1:]:
        bad.append(f"line {n}: {t[0]!r} outside the subcircuit")
    ports = [p for p in heads[i0][1][2:]]
    if any("=" in p for p in ports):
        bad.append("the .subckt card has parameters")
    nets = {p.lower() for p in ports if "=" not in p}
    commented = commented_cards(path)
    wires = {}
    fets = {}
    for n, t in heads[i0 + 1:i1]:
        el = t[0]
        kind = el[0].upper()
        where = f"line {n} ({el})"
        sized = kind in "NR" or (kind == "C" and not el.lower().startswith("c_w_")) or (
            kind == "X" and t[-1].lower().endswith(KIT_SUFFIX))
        if sized and not parent and n not in commented:
            bad.append(f"{where}: no comment beside it gives the reason for its size")
        if kind == "N":
            pos = [x for x in t[1:] if "=" not in x]
            par = dict(x.lower().split("=", 1) for x in t[1:] if "=" in x)
            if len(pos) != 5:
                bad.append(f"{where}: a FinFET needs d g s b model, got {pos}")
                continue
            d, g, s, b, model = (x.lower() for x in pos)
            nets.update((d, g, s, b))
            if model not in MODELS:
                bad.append(f"{where}: model {pos[4]!r} is not a kit FinFET")
            if "nfin" not in par:
                bad.append(f"{where}: no nfin=")
            elif not re.fullmatch(r"[1-9][0-9]*", par["nfin"]):
                bad.append(f"{where}: nfin={par['nfin']} is not a whole number of fins")
            for k in set(par) - FINFET_PARAMS:
                bad.append(f"{where}: parameter {k}= not allowed on a leaf's FinFET")
            key = (tuple(sorted((d, s))), g, b, model)
            if key in fets:
                bad.append(f"{where}: parallel to {fets[key]} (same d/s, g, b, model): "
                           "a device split into lines (DR-11)")
            else:
                fets[key] = el
        elif kind == "X":
            pos = [x for x in t[1:] if "=" not in x]
            if len(t) != len(pos) + 1:
                bad.append(f"{where}: instance parameters are not allowed")
            if not pos:
                bad.append(f"{where}: no subcircuit named")
                continue
            sub, conn = pos[-1].lower(), [x.lower() for x in pos[:-1]]
            nets.update(conn)
            if sub.endswith(KIT_SUFFIX):
                want = kit_pins.get(sub)
                if want is None:
                    bad.append(f"{where}: {pos[-1]} is not a cell of the kit")
                    continue
            elif sub in leaf_pins and sub != cell.lower():
                want = leaf_pins[sub]
            else:
                bad.append(f"{where}: {pos[-1]} is neither a kit cell (*_ASAP7_75t_R) nor "
                           + ("a cell of ip/" if parent else "another listed leaf")
                           + " (or its file is missing)")
                continue
            if len(conn) != want:
                bad.append(f"{where}: {len(conn)} connections, {pos[-1]} has {want} pins")
        elif kind == "R":
            if len(t) != 4:
                bad.append(f"{where}: a resistor is `R a b {{<R>*rscale}}`, got {' '.join(t)}")
                continue
            nets.update(x.lower() for x in t[1:3])
            v = scaled_value(t[3], "rscale")
            if v is None or v <= 0:
                bad.append(f"{where}: value {t[3]} is not {{<R>*rscale}}")
        elif kind == "C":
            if len(t) != 4:
                bad.append(f"{where}: a capacitor has two nodes and a value, got {' '.join(t)}")
                continue
            a, b = t[1].lower(), t[2].lower()
            if el.lower().startswith("c_w_"):
                net = el[4:].lower()
                v = scaled_value(t[3], "wscale")
                if a != net or b != "0":
                    bad.append(f"{where}: a wire load is `C_w_<net> <net> 0`, got {a} {b}")
                if v is None:
                    bad.append(f"{where}: value {t[3]} is not {{<Cw>*wscale}}")
                elif v < CW_MIN * (1 - 1e-9):
                    bad.append(f"{where}: wire load {t[3]} is under 0.15f")
                wires.setdefault(a, []).append(el)
            else:
                nets.update((a, b))
                v = scaled_value(t[3], "cscale")
                if v is None or v <= 0:
                    bad.append(f"{where}: value {t[3]} is not {{<C>*cscale}}")
        else:
            bad.append(f"{where}: {el!r} is not a FinFET, kit cell or leaf, R or C")
    for net in sorted(nets - SUPPLIES):
        got = wires.get(net, [])
        if not got and not parent:
            bad.append(f"net {net}: no wire load C_w_{net}")
        elif len(got) > 1:
            bad.append(f"net {net}: {len(got)} wire loads {got}")
    for net in sorted(set(wires) - nets - SUPPLIES):
        bad.append(f"net {net}: wire load on a net nothing else uses ({wires[net]})")
    return bad


def listed_leaves():
    """The [library] cells of signoff/ringclock.toml; raises if it can't be read."""
    with open(CONFIG, "rb") as f:
        cfg = tomllib.load(f)
    cells = cfg.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise ValueError(f"{CONFIG}: [library] cells is not a list of names")
    return cells


@functools.lru_cache(maxsize=None)
def _kit_pins():
    return {k: v for k, v in subckt_ports(KIT_CELLS).items() if k.endswith(KIT_SUFFIX)}


def kit_cell_pins():
    if not KIT_CELLS.is_file():
        pytest.fail(f"kit cell netlist {KIT_CELLS} is missing: X instances can't be checked")
    return _kit_pins()


try:
    LEAVES = listed_leaves()
    LEAVES_ERROR = None
except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
    LEAVES, LEAVES_ERROR = [], f"{type(e).__name__}: {e}"


# --------------------------------------------------------------------------------
# The checker on its own cases


def _case(name):
    return check_leaf(CASES / f"{name}.sp", name, kit_cell_pins(), {})


def test_checker_good_leaf_is_clean():
    assert _case("leaf_good") == []


@pytest.mark.parametrize("case, expect", [
    ("leaf_bad_vsource", r"\(Vb\): 'Vb' is not a FinFET"),
    ("leaf_bad_nowire", r"^net s1: no wire load"),
    ("leaf_bad_thinwire", r"\(C_w_s1\): wire load \{0\.1f\*wscale\} is under 0\.15f"),
    ("leaf_bad_split", r"\(Nn2b\): parallel to Nn2a"),
    ("leaf_bad_nonfin", r"\(Nn3\): no nfin="),
    ("leaf_bad_rscale", r"\(Ren\): value \{10k\} is not"),
    ("leaf_bad_kitpins", r"\(Xinv\): 3 connections, INVx1_ASAP7_75t_R has 4 pins"),
    ("leaf_bad_param", r"'\.param' is not a FinFET"),
    ("leaf_bad_nocomment", r"\(Nn3\): no comment beside it"),
])
def test_checker_catches_planted_violation(case, expect):
    bad = _case(case)
    assert len(bad) == 1, bad
    assert re.search(expect, bad[0]), bad


def test_checker_wrong_name_and_missing_file(tmp_path):
    assert any("not 'other'" in b for b in
               check_leaf(CASES / "leaf_good.sp", "other", kit_cell_pins(), {}))
    assert check_leaf(tmp_path / "none.sp", "none", {}, {}) != []


def test_spice_number():
    assert spice_number("0.15f") == pytest.approx(0.15e-15)
    assert spice_number("10k") == pytest.approx(1e4)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    assert spice_number("3e-15") == pytest.approx(3e-15)
    assert spice_number("0.2fF") == pytest.approx(0.2e-15)
    assert spice_number("x1") is None


def test_read_cards_joins_continuations_and_drops_comments():
    cards = read_cards(CASES / "leaf_good.sp")
    texts = [c for _, c in cards]
    assert "Nn1 mid IN s1 VSS nmos_lvt nfin=2" in texts
    assert not any("$" in c or ";" in c or c.startswith("*") for c in texts)


# --------------------------------------------------------------------------------
# The project's leaves


def test_leaf_list_is_readable():
    assert LEAVES_ERROR is None, f"can't read the leaf list: {LEAVES_ERROR}"


def _ip_pins(names):
    """{cell: port count} for the ip/<name>.sp files that exist and define <name>."""
    pins = {}
    for name in names:
        p = ROOT / "ip" / f"{name}.sp"
        if p.is_file():
            pins.update({k: v for k, v in subckt_ports(p).items() if k == name.lower()})
    return pins


def readme_ports():
    """{cell: [ports]} from the port table of ip/README.md."""
    text = (ROOT / "ip" / "README.md").read_text()
    table = {}
    for m in re.finditer(r"^\|\s*(\w+)\s*\|\s*([A-Za-z][A-Za-z0-9 ]*?)\s*\|\s*$", text, re.M):
        if m.group(1) != "cell":
            table[m.group(1)] = m.group(2).split()
    return table


PARENTS = sorted(p.stem for p in (ROOT / "ip").glob("*.sp") if p.stem not in LEAVES)


@pytest.mark.parametrize("cell", LEAVES or ["<no leaf list>"])
def test_leaf_netlist(cell):
    assert LEAVES_ERROR is None, f"can't read the leaf list: {LEAVES_ERROR}"
    path = ROOT / "ip" / f"{cell}.sp"
    assert path.is_file(), f"{path} is missing"
    bad = check_leaf(path, cell, kit_cell_pins(), _ip_pins(LEAVES))
    assert bad == [], f"{path.relative_to(ROOT)}:\n  " + "\n  ".join(bad)


@pytest.mark.parametrize("cell", LEAVES or ["<no leaf list>"])
def test_leaf_ports_match_readme(cell):
    """Each leaf keeps the port list, in order, of the table in ip/README.md."""
    assert LEAVES_ERROR is None, f"can't read the leaf list: {LEAVES_ERROR}"
    want = readme_ports().get(cell)
    assert want, f"ip/README.md has no port row for {cell}"
    path = ROOT / "ip" / f"{cell}.sp"
    assert path.is_file(), f"{path} is missing"
    got = next((tokens(c)[2:] for _, c in read_cards(path)
                if tokens(c)[0].lower() == ".subckt"), None)
    assert got is not None, f"{path} has no .subckt card"
    assert [p.upper() for p in got] == [p.upper() for p in want], f"{cell}: {got} against {want}"


@pytest.mark.parametrize("cell", PARENTS or ["<no parent>"])
def test_parent_netlist(cell):
    """ip/ring.sp, ip/ringclock.sp: instances of leaves, parents and kit cells, R, C only."""
    path = ROOT / "ip" / f"{cell}.sp"
    assert path.is_file(), f"{path} is missing"
    bad = check_leaf(path, cell, kit_cell_pins(), _ip_pins(LEAVES + PARENTS), parent=True)
    assert bad == [], f"{path.relative_to(ROOT)}:\n  " + "\n  ".join(bad)


def test_nokit():
    """tools/devtables.py refuses a kit that is not on this machine."""
    tool = ROOT / "tools" / "devtables.py"
    assert tool.is_file(), f"{tool} is missing"
    r = subprocess.run([sys.executable, str(tool), "--kit", "nokit"], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    assert r.returncode != 0, f"exit 0 on --kit nokit:\n{out}"
    assert "Traceback" not in out, f"crashed instead of refusing:\n{out}"
    assert "nokit" in out, f"the refusal does not name the kit:\n{out}"
