#!/usr/bin/env python3

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/denlog_crossings.toml"
OUTPUT = ROOT / "build" / "crossings"
JOBS = 2

CROSSINGS = {
    "ff_hot_low_supply": "a: ff, 85 C, 1.62 V, typical R and C",
    "ss_hot_high_res": "b: ss, 85 C, 1.62 V, high R and C",
    "ff_hot_high_res": "c: ff, 85 C, 1.98 V, high R and C",
    "ss_cold_low_res": "d: ss, -40 C, 1.62 V, low R and C",
}
EVERYWHERE = ["law", "wake", "settle", "hold", "supply", "strobe", "header", "track", "track_wake", "startup", "loop"]
RUNS = [(bench, crossing) for crossing in CROSSINGS for bench in EVERYWHERE] + [("testmode", "ss_hot_high_res")]

FIGURES = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[-+.\w]+)*): (.+)$")
PAIR = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) (\S*) ?\((at (?:most|least) [^)]+)\) at (\w+)([^;]*)")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)$")


class CrossingError(Exception):
    pass


def rows(config):
    """Row name -> (figure, stretch, samples) from CONFIG and the files that it includes."""
    found = {}
    pending = [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for row in data.get("spec", []):
            found[row["name"]] = (row["figure"], row.get("stretch", False), row.get("samples", 0))
    return found


def simulate(bench, crossing, config):
    """Exit status and printed output of one `signoff sim` run."""
    out = OUTPUT / "runs" / f"{bench}.{crossing}"
    command = ["signoff", "sim", config, bench, "--corner", crossing, "--samples", "0", "-j", "1", "--out",
               str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode, result.stdout


def parse(bench, crossing, text, known):
    """Table lines of one run: every row that signoff judged, then every figure that no row reads. Every row
    of the bench that runs without samples must have its verdict."""
    groups = {}
    lines = []
    judged = set()
    for line in text.splitlines():
        head = FIGURES.match(line)
        if head and head.group(1) == bench and head.group(2) == crossing:
            condition = head.group(3).strip()
            pairs = [PAIR.fullmatch(part) for part in head.group(4).split(", ")]
            if not all(pairs) or condition in groups:
                raise CrossingError(f"{bench} at {crossing}: {line[:200]}")
            groups[condition] = dict(pair.groups() for pair in pairs)
            continue
        row = ROW.match(line)
        if row:
            name, verdict, value, unit, limit, where, condition = row.groups()
            if name not in known or where != crossing:
                raise CrossingError(f"{bench} at {crossing}: {line[:200]}")
            figure, stretch, _ = known[name]
            met = "met" if verdict == "met" else ("missed, stretch" if stretch else "MISSED")
            label = f"{figure} ({name})" + (f" at {condition.strip()}" if condition.strip() else "")
            lines.append([bench, crossing, label, f"{value} {unit}".strip(), limit, met])
            judged.add(name)
            continue
        unmeasured = UNMEASURED.match(line)
        if unmeasured:
            name, reason = unmeasured.groups()
            lines.append([bench, crossing, f"{known.get(name, ('', False, 0))[0]} ({name})", "none", "",
                          f"NOT MEASURED: {reason[:80]}"])
            judged.add(name)
    if not groups:
        raise CrossingError(f"{bench} at {crossing} printed no figures:\n" + "\n".join(text.splitlines()[-5:]))

    # a row without its verdict line is output cut short, never a figure for the record
    wanted = {name for name, (figure, _, samples) in known.items()
              if figure.partition(".")[0] == bench and not samples}
    unjudged = sorted(wanted - judged)
    if unjudged:
        raise CrossingError(f"{bench} at {crossing}: no verdict for {', '.join(unjudged)}")
    read = {known[name][0].partition(".")[2] for name in wanted}
    for condition, figures in groups.items():
        for name, value in figures.items():
            if name not in read:
                where = f" at {condition}" if condition else ""
                lines.append([bench, crossing, f"{bench}.{name}{where}", value, "recorded", ""])
    return lines


def judge(bench, crossing, status, text, known):
    """Table lines of one run and the reason that it failed, or None. A run fails on output that does not
    parse, and on a non-zero exit status of signoff sim."""
    failed = [bench, crossing, "", "none", "", "RUN FAILED"]
    try:
        lines = parse(bench, crossing, text, known)
    except CrossingError as error:
        return [failed], str(error)
    if status != 0:
        return lines + [failed], f"{bench} at {crossing}: signoff sim exited with status {status}"
    return lines, None


def failures(lines):
    return [line for line in lines if line[5] in ("MISSED", "RUN FAILED") or line[5].startswith("NOT MEASURED")]


def table(lines):
    header = ["bench", "crossing", "figure (row)", "value", "limit", "result"]
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="block benches at the specification's crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at a time")
    options = parser.parse_args(argv[1:])

    known = rows(options.config)
    runs = [run for run in RUNS if not options.bench or run[0] in options.bench]
    with ThreadPoolExecutor(options.jobs) as pool:
        outputs = list(pool.map(lambda run: simulate(*run, options.config), runs))

    lines = []
    failed = []
    for (bench, crossing), (status, text) in zip(runs, outputs):
        found, error = judge(bench, crossing, status, text, known)
        lines += found
        if error:
            failed.append(error)

    legend = "\n".join(f"- {name}: {words}" for name, words in CROSSINGS.items())
    report = table(lines) + "\n" + legend + "\n"
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "table.md").write_text(report)
    print(report)
    for error in failed:
        print(error, file=sys.stderr)
    return 1 if failures(lines) or failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
