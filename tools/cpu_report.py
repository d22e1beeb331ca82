#!/usr/bin/env python3
"""CPU report of a CI run"""
import re
import sys
from collections import defaultdict
from pathlib import Path

BUDGET_MIN = 200.0
FIGURE = re.compile(r"^cpu_min\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def parse_times(text):
    """Children's user and system time from the second line of bash's `times`, in seconds"""
    lines = text.strip().splitlines()
    if len(lines) != 2:
        raise ValueError(f"expected two lines from times, got {len(lines)}")
    total = 0.0
    for field in lines[1].split():
        match = re.fullmatch(r"(\d+)m([\d.]+)s", field)
        if not match:
            raise ValueError(f"unreadable time {field!r}")
        total += int(match.group(1)) * 60 + float(match.group(2))
    return total


def bench_runs(folder):
    """CPU minutes that each bench run printed, keyed by its run folder below the report folder"""
    runs = {}
    for log in sorted(Path(folder).rglob("command.log")):
        found = FIGURE.findall(log.read_text(errors="replace"))
        runs[log.parent.relative_to(folder)] = float(found[-1]) if found else None
    return runs


def label(path):
    """Bench and corner of a run folder: the two parts after spec/, with the rest as a prefix"""
    parts = list(path.parts)
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        prefix = "/".join(parts[:index])
        name = "/".join(parts[index + 1:])
        return (f"{prefix}: " if prefix else "") + name
    return "/".join(parts)


def report(folder, total_seconds):
    runs = bench_runs(folder)
    lines = [f"{'run':<60} {'CPU min':>8}"]
    benches = defaultdict(float)
    missing = []
    for path, minutes in runs.items():
        name = label(path)
        if minutes is None:
            missing.append(name)
            lines.append(f"{name:<60} {'none':>8}  (the run printed no cpu_min figure)")
            continue
        lines.append(f"{name:<60} {minutes:8.2f}")
        benches[name.rsplit("/", 1)[0]] += minutes
    lines.append("")
    lines.append(f"{'bench':<60} {'CPU min':>8}")
    for group, minutes in sorted(benches.items()):
        lines.append(f"{group:<60} {minutes:8.2f}")
    total = total_seconds / 60
    attributed = sum(benches.values())
    lines.append(f"{'everything else (install, build, tests, signoff, scripts)':<60} {total - attributed:8.2f}")
    lines.append(f"{'total over every process of the CI run':<60} {total:8.2f}  (budget {BUDGET_MIN:.0f})")
    if total > BUDGET_MIN:
        lines.append(f"CPU: over the {BUDGET_MIN:.0f} CPU-minute budget by {total - BUDGET_MIN:.1f}")
    if missing:
        lines.append(f"CPU: {len(missing)} run(s) printed no CPU figure, so their share is in 'everything else'")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: cpu_report.py REPORT_FOLDER TIMES_FILE")
    folder, times_file = Path(sys.argv[1]), Path(sys.argv[2])
    if not folder.is_dir():
        sys.exit(f"cpu_report: no report folder {folder}")
    print(report(folder, parse_times(times_file.read_text())))


if __name__ == "__main__":
    main()
