#!/usr/bin/env python3
"""Writes the README's results table from a sign-off run's folder.

    python3 tools/results_table.py build/signoff/ringclock

Prints a Markdown table: every row of the specification and of signoff/ringclock.toml,
its limit, and its value at each corner from spec/values.csv, or where a row has no
value there (a bench that stopped at one corner leaves its rows out of values.csv), the
figure as the bench printed it in spec/BENCH/CORNER/command.log; "-" where neither has it.
The rows' limits and the runs that make them come from signoff/ringclock.toml and its
locked include; nothing is judged here (signoff judges)."""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN = {"ring": "schematic, ring bench", "pump": "schematic, pump bench", "logic": "RTL, logic bench",
       "model": "model (block gains from the schematic)",
       "loop": "schematic, loop bench", "force": "schematic (lpf, bias) and RTL, force bench"}
SETTLE = {"phase_wander_deg", "freq_err_ppm", "start_err_deg", "settle_err_deg"}


def rows():
    config = tomllib.loads((ROOT / "signoff/ringclock.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    folder = Path(argv[1])
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as f:
        for rec in csv.DictReader(f):
            values[rec["row"], rec["where"]] = rec["value"]

    def printed(bench, figure, corner):
        log = folder / "spec" / bench / corner / "command.log"
        if not log.is_file():
            return "-"
        found = re.findall(rf"(?m)^{re.escape(figure)} = (\S+)\s*$", log.read_text())
        return found[-1] if len(found) == 1 else "-"
    print("| row | limit | " + " | ".join(CORNERS) + " | run |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows():
        bench, figure = row["figure"].split(".", 1)
        limit = " ".join(s for s in (f">= {row['min']}" if "min" in row else "",
                                     f"<= {row['max']}" if "max" in row else "") if s) + f" {row.get('unit', '')}"
        cells = [values.get((row["name"], c)) or printed(bench, figure, c) for c in CORNERS]
        run = RUN.get(bench, bench)
        if bench == "loop":
            run = ("settle run: behavioural oscillator and divider, other blocks schematic" if figure in SETTLE
                   else "lock run: schematic, transistors alone" if figure != "model_err_pct"
                   else "model against the lock run (schematic)")
        print(f"| {row['name']} | {limit.strip()} | " + " | ".join(cells) + f" | {run} |")


if __name__ == "__main__":
    main(sys.argv)
