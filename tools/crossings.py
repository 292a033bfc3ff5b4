import argparse
import csv
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings/cutlna_crossings.toml"
# sp, step and noise in both GAIN states with PAD high, mixer in both with PAD low, op and off in all four
BENCHES = ["sp", "step", "noise", "mixer", "op", "off"]

# ss_cold is one of the five sign-off corners, and is run again here as the slow and cold crossing
CORNERS = ["ss_cold", "ff_low_hot", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]

# "BENCH CORNER[ NAME=VALUE ...]: rest", as signoff sim prints each run
RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<run>[\w.-]+(?: [\w.-]+=\S+)*): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


def spec_figures(config):
    """BENCH -> figure names that the specification's rows read, through the includes."""
    figures = {}
    pending = [ROOT / config]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        includes = data.get("include", [])
        pending += [ROOT / path for path in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            bench, _, name = row["figure"].partition(".")
            figures.setdefault(bench, set()).add(name)
    return figures


def parse_runs(output, benches):
    """(bench, run) -> figures dict, or the error text for a run that printed none."""
    runs = {}
    for line in output.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match or match["bench"] not in benches:
            continue
        fields = match["rest"].split(", ")
        parsed = [FIGURE.match(field) for field in fields]
        key = (match["bench"], match["run"])
        if all(parsed):
            runs[key] = {figure["name"]: figure["value"] for figure in parsed}
        else:
            runs[key] = match["rest"]
    return runs


def run_order(runs, corners):
    """Each corner's own run first, then the runs that a row's conditions add to it."""
    ordered = []
    for corner in corners:
        ordered.append(corner)
        ordered += sorted(run for run in runs if run.split()[0] == corner and run != corner)
    return ordered + sorted(set(runs) - set(ordered))


def build_table(runs, benches, corners, spec):
    """Rows of (run, bench, figure, value, status), with every crash and missing figure kept."""
    rows = []
    for bench in benches:
        results = {run: result for (named, run), result in runs.items() if named == bench}
        names = set(spec.get(bench, set()))
        for result in results.values():
            if isinstance(result, dict):
                names |= set(result)
        if not names:
            names = {"(no figure)"}
        for run in run_order(results, corners):
            result = results.get(run)
            if not isinstance(result, dict):
                reason = "no result printed" if result is None else result
                rows += [(run, bench, name, "", f"failed: {reason}") for name in sorted(names)]
                continue
            for name in sorted(names):
                if name in result:
                    rows.append((run, bench, name, result[name], "ok"))
                else:
                    rows.append((run, bench, name, "", "failed: missing"))
    return rows


def text_table(rows, benches, elapsed_s):
    lines = [f"Crossings from {CONFIG}, no mismatch samples, {elapsed_s:.0f} s", ""]
    for bench in benches:
        bench_rows = [row for row in rows if row[1] == bench]
        runs = list(dict.fromkeys(row[0] for row in bench_rows))
        names = list(dict.fromkeys(row[2] for row in bench_rows))
        cells = {(row[0], row[2]): row[3] if row[4] == "ok" else "FAILED" for row in bench_rows}
        table = [[bench] + names]
        table += [[run] + [cells[(run, name)] for name in names] for run in runs]
        widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
        lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                  for line in table]

        # Reasons for the failed cells, once for each run
        for run in runs:
            reasons = sorted({row[4] for row in bench_rows if row[0] == run and row[4] != "ok"})
            lines += [f"  {run}: {reason}" for reason in reasons]
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Runs the benches once at the crossings and tabulates them.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", default="2")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", arguments.jobs, "--out", str(Path(arguments.out) / "sim")]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    elapsed_s = time.monotonic() - start
    (out / "sim.log").write_text(result.stdout + result.stderr)

    rows = build_table(parse_runs(result.stdout, BENCHES), BENCHES, CORNERS, spec_figures(CONFIG))
    with open(out / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "bench", "figure", "value", "status"])
        writer.writerows(rows)
    text = text_table(rows, BENCHES, elapsed_s)
    (out / "crossings.txt").write_text(text)
    print(text)

    # signoff sim also exits with 1 when a row misses here, so only the table decides
    failures = sum(1 for row in rows if row[4] != "ok")
    if failures:
        print(f"error: {failures} failed entries; see {arguments.out}/sim.log", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
