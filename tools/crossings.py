# Crossing corner runs

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib

CONFIG = "signoff/crossings/crossings.toml"
LIMITS = ["signoff/budlna.limits.toml", "signoff/core.limits.toml"]
OUT = "build/crossings"
SIMULATIONS = 2

FIGURE = re.compile(r"^(\w+)=(\S+)$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


def read_toml(path):
    if not os.path.isfile(path):
        raise SystemExit(f"crossings: {path} does not exist")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_benches(path):
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    benches = {}
    for include in includes:
        benches.update(read_benches(include))
    for bench in config.get("bench", []):
        benches[bench["name"]] = bench
    return benches


def read_rows():
    rows = {}
    for path in LIMITS:
        # Name the rows of other limits files by their file, as core.input_match
        prefix = os.path.basename(path).split(".")[0] + "."
        if path == LIMITS[0]:
            prefix = ""
        for row in read_toml(path).get("spec", []):
            # Leave out the mismatch rows, because each run here is the nominal draw
            if "samples" in row:
                continue
            if "min" not in row and "max" not in row:
                raise SystemExit(f"crossings: row {row['name']} of {path} has no bound")
            rows.setdefault(row["figure"], []).append(dict(row, name=prefix + row["name"]))
    return rows


def judge(row, value):
    low = row.get("min")
    high = row.get("max")
    least, greatest = value
    holds = (low is None or least >= low) and (high is None or greatest <= high)
    if low is not None and high is not None:
        bound = f"{low} <= {row['name']} <= {high}"
    elif low is not None:
        bound = f"{row['name']} >= {low}"
    else:
        bound = f"{row['name']} <= {high}"
    verdict = "holds" if holds else "missed"
    if row.get("stretch"):
        verdict += ", stretch"
    return holds or bool(row.get("stretch")), f"{bound} {verdict}"


def parse_value(text):
    # Take a name printed more than once as its range, low..high
    ends = text.split("..")
    if len(ends) > 2:
        return None
    try:
        numbers = [float(end) for end in ends]
    except ValueError:
        return None
    if not all(math.isfinite(number) for number in numbers):
        return None
    return min(numbers), max(numbers)


def parse_figures(output, bench, corner):
    head = f"{bench} {corner}: "
    first = output.splitlines()[0] if output.strip() else ""
    if not first.startswith(head):
        return None
    figures = {}
    for item in first[len(head):].split(", "):
        match = FIGURE.match(item.strip())
        value = parse_value(match.group(2)) if match else None
        if value is None:
            return None
        figures[match.group(1)] = (match.group(2), value)
    return figures or None


def read_printed(folder):
    values = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = PRINTED.match(line)
                if not match:
                    continue
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return values


def run_one(config, bench, corner, rows):
    out = os.path.join(OUT, corner, bench)
    command = ["signoff", "sim", config, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", out]
    say(f"crossings: {bench} at {corner} started")
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    label = f"{corner} {bench} ({seconds:.0f} s):"

    # Accept exit 1 only where signoff reports a missed row
    figures = parse_figures(result.stdout, bench, corner)
    missed_row = any(line.startswith("row ") and ", missed" in line
                     for line in result.stdout.splitlines())
    if figures is None or result.returncode not in (0, 1) or (result.returncode == 1 and not missed_row):
        first = output.strip().splitlines()[0] if output.strip() else "no output"
        line = f"{label} FAILED, exit {result.returncode}: {first}"
        say(line)
        return "failed", line, []

    # Judge each figure that has a row, at full precision where the log has it
    printed = read_printed(os.path.join(out, "spec", bench, corner))
    parts = []
    misses = []
    for name, (shown, value) in figures.items():
        exact = printed.get(name)
        if value[0] == value[1] and exact is not None and f"{exact:.5g}" == f"{value[0]:.5g}":
            value = (exact, exact)
        verdicts = []
        for row in rows.get(f"{bench}.{name}", []):
            holds, text = judge(row, value)
            verdicts.append(text)
            if not holds:
                misses.append(f"{row['name']} at {corner} ({name} = {shown})")
        part = f"{name} = {shown}"
        if verdicts:
            part += " [" + "; ".join(verdicts) + "]"
        parts.append(part)

    # Say which netlists signoff simulated
    netlists = [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off. ")]
    if netlists:
        parts.append(netlists[0].removeprefix("Not a sign-off. ").split("; runs in")[0].lower())
    line = f"{label} " + ", ".join(parts)
    say(line)
    return "ran", line, misses


def main():
    parser = argparse.ArgumentParser(description="Run benches at the crossing corners.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    arguments = parser.parse_args()
    config = arguments.config
    corners = list(dict.fromkeys(arguments.corners))

    # Read the configuration and the rows
    say(f"crossings: signoff validate {config}")
    check = subprocess.run(["signoff", "validate", config], capture_output=True, text=True)
    if check.returncode != 0:
        say((check.stdout + check.stderr).strip())
        return 1
    benches = read_benches(config)
    rows = read_rows()

    # Set aside benches whose deck is not there yet
    runnable = []
    not_run = []
    for bench in dict.fromkeys(arguments.benches):
        if bench not in benches:
            say(f"crossings: {bench} is not a bench of {config}")
            return 1
        deck = benches[bench].get("deck")
        if deck and not os.path.isfile(deck):
            not_run.append(f"{bench}: NOT RUN at any crossing, {deck} does not exist")
            say(f"crossings: {not_run[-1]}")
        else:
            runnable.append(bench)

    # Run two simulations at a time, each in a folder of its own
    ordered = [(corner, bench) for corner in corners for bench in runnable]
    with concurrent.futures.ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        jobs = {key: pool.submit(run_one, config, key[1], key[0], rows) for key in ordered}
        results = {key: job.result() for key, job in jobs.items()}

    # Write the lines in crossing order and sum up
    os.makedirs(OUT, exist_ok=True)
    summary = os.path.join(OUT, "crossings.txt")
    with open(summary, "w") as handle:
        handle.write("\n".join([results[key][1] for key in ordered] + not_run) + "\n")
    failed = [key for key in ordered if results[key][0] == "failed"]
    misses = [miss for key in ordered for miss in results[key][2]]
    say(f"crossings: {len(ordered)} runs, {len(failed)} failed, {len(misses)} rows missed, "
        f"{len(not_run)} not run; lines in {summary}")
    for corner, bench in failed:
        say(f"crossings: FAILED {bench} at {corner}")
    for text in not_run:
        say(f"crossings: {text}")
    for miss in misses:
        say(f"crossings: missed {miss}")
    return 1 if failed or not_run else 0


if __name__ == "__main__":
    sys.exit(main())
