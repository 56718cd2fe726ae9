#!/usr/bin/env python3
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/crossings/crossings.toml")
BENCHES = ["vco", "pi", "pfd_cp", "div12"]
CORNERS = ["slow_cold", "fast_hot_low", "rc_high", "rc_low"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", re.M)
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$", re.M)


def load(path):
    settings = tomllib.loads(path.read_text())
    include = settings.get("include")
    merged = load(Path(include)) if include else {"corner": [], "spec": []}
    merged["corner"] += settings.get("corner", [])
    merged["spec"] += settings.get("spec", [])
    return merged


def limits(row):
    words = []
    if "min" in row:
        words.append(f"≥ {row['min']:g}")
    if "max" in row:
        words.append(f"≤ {row['max']:g}")
    return " and ".join(words)


def bench_log(out, bench, corner):
    folder = out / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).exists():
            return folder / name
    return None


def read_run(runs, bench, corner, rows):
    """One run's figures, signoff's row lines, CPU time and failures."""
    stem = runs / bench / corner
    run = {"bench": bench, "corner": corner, "figures": [], "rows": {}, "failures": [], "cpu_s": None, "wall_s": None}

    status = stem.with_suffix(".status")
    if not status.exists():
        run["failures"].append("the run left no exit status, so it never finished")
    elif status.read_text().strip() != "0":
        run["failures"].append(f"signoff exited with {status.read_text().strip()}")

    times = stem.with_suffix(".time")
    last = times.read_text().strip().splitlines()[-1].split() if times.exists() and times.read_text().strip() else []
    if len(last) == 3:
        run["cpu_s"] = float(last[0]) + float(last[1])
        run["wall_s"] = float(last[2])
    else:
        run["failures"].append("no CPU time was recorded")

    printed = stem.with_suffix(".log")
    text = printed.read_text() if printed.exists() else ""
    if not text:
        run["failures"].append("signoff printed nothing")
    # signoff prints a run's figures as name=value, and in their place why the run failed.
    summaries = [line for line in text.splitlines() if line.startswith(f"{bench} ")]
    if text and not summaries:
        run["failures"].append("signoff printed no summary of the run")
    for line in summaries:
        if not re.search(rf"\w=(?:{NUMBER}|none)(?:,|$)", line):
            run["failures"].append(f"signoff: {line.strip()}")
    for line in text.splitlines():
        if line.startswith("SIGNOFF ERROR"):
            run["failures"].append(f"signoff: {line.strip()}")
    for name, word, detail in ROW.findall(text):
        run["rows"][name] = (word, detail)

    # The figures are those that signoff read, with a figure printed more than once as its range.
    for line in summaries:
        run["figures"] += re.findall(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?|none)(?=, |$| and \d+ more$)", line.split(": ", 1)[1])
    if any(re.search(r" and \d+ more$", line) for line in summaries):
        log = bench_log(stem.with_suffix(".out"), bench, corner)
        seen = dict(run["figures"])
        from_log = {}
        for name, value in FIGURE.findall(log.read_text()) if log else []:
            from_log.setdefault(name, []).append(float(value))
        for name, values in from_log.items():
            if name not in seen:
                run["figures"].append((name, f"{min(values):.5g}" + (f"..{max(values):.5g}" if len(set(values)) > 1 else "")))
    if summaries and not run["figures"]:
        run["failures"].append("the bench printed no figure")

    # Every row on this bench must come back from signoff with its word.
    for row in rows:
        if row["figure"].split(".")[0] != bench:
            continue
        if row["name"] not in run["rows"]:
            run["failures"].append(f"row {row['name']} was not reported")
        elif run["rows"][row["name"]][0].split()[0] != "met":
            word, detail = run["rows"][row["name"]]
            run["failures"].append(f"row {row['name']} {word}: {detail}")
    return run


def table(run, rows):
    by_figure = {}
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench == run["bench"]:
            by_figure.setdefault(figure, []).append(row)
    lines = ["| Figure | Value | Row | Limit | signoff |", "|---|---|---|---|---|"]
    for figure, value in run["figures"]:
        matched = by_figure.get(figure, [])
        if not matched:
            lines.append(f"| {figure} | {value} | | | |")
        for row in matched:
            word = run["rows"].get(row["name"], ("not reported", ""))[0]
            lines.append(f"| {figure} | {value} | {row['name']} | {limits(row)} | {word} |")
    for figure, matched in by_figure.items():
        if figure not in dict(run["figures"]):
            for row in matched:
                word = run["rows"].get(row["name"], ("not reported", ""))[0]
                lines.append(f"| {figure} | none | {row['name']} | {limits(row)} | {word} |")
    return lines


def seconds(value):
    return "none" if value is None else f"{value:.0f}"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: crossings.py RUNS_FOLDER OUTPUT.md")
    runs_folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    if not runs_folder.is_dir():
        sys.exit(f"no runs under {runs_folder}")
    settings = load(CONFIG)
    corners = {corner["name"]: corner for corner in settings["corner"]}
    rows = [row for row in settings["spec"] if not row.get("samples")]
    commit = runs_folder / "commit"
    if not commit.exists():
        sys.exit(f"{commit} is missing, so the runs can't be tied to a commit")
    commit = commit.read_text().strip()
    runs = [read_run(runs_folder, bench, corner, rows) for bench in BENCHES for corner in CORNERS]

    lines = ["# Block benches at the crossings of the ranges", "",
             f"This file is generated by `benches/crossings.py` from the runs of `make crossings`, which runs "
             f"`signoff sim {CONFIG} BENCH --corner CORNER --samples 0 -j 1` for each block bench at each "
             f"crossing corner, three at a time, on the cells and benches of {commit}. The interpolator is simulated from its extracted layout "
             f"(capacitance only) and every other cell from its schematic. The mismatch rows of the "
             f"interpolator are left out, and its corner rows run. The signoff column is the word that "
             f"signoff printed for the row.", "",
             "## Corners", "",
             "| Corner | Process | Supply (V) | Temperature (°C) | Passives |", "|---|---|---|---|---|"]
    for name in CORNERS:
        corner = corners[name]
        passives = f"res {corner['res']}, cap {corner['cap']}" if "res" in corner else "typical"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")

    lines += ["", "## Runs", "",
              "| Bench | Corner | Rows met | Failures | CPU (s) | Wall (s) |", "|---|---|---|---|---|---|"]
    for run in runs:
        met = sum(word.startswith("met") for word, _ in run["rows"].values())
        lines.append(f"| {run['bench']} | {run['corner']} | {met} of {len(run['rows'])} | {len(run['failures'])} | "
                     f"{seconds(run['cpu_s'])} | {seconds(run['wall_s'])} |")
    total = sum(run["cpu_s"] or 0 for run in runs)
    lines += ["", f"The {len(runs)} runs took {total:.0f} CPU-s in all, as user and system time of each "
              f"signoff process and the runs it waited for."]

    lines += ["", "## Failures", ""]
    failed = [run for run in runs if run["failures"]]
    if not failed:
        lines.append("Every run finished, and every row was met.")
    for run in failed:
        for failure in run["failures"]:
            lines.append(f"- {run['bench']} at {run['corner']}: {failure}")

    lines += ["", "## Figures"]
    for run in runs:
        lines += ["", f"### {run['bench']} at {run['corner']}", ""]
        lines += table(run, rows)
    output.write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
