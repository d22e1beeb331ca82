#!/usr/bin/env python3
"""Typical-corner lock run"""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROGRESS = re.compile(r"CPU.minutes so far|^loop: not locked|^locked\s*=")
LOCKED = re.compile(r"^locked\s*=\s*([01])\s*$", re.M)
POLL_S = 2.0


class Follower:
    """Lines of a log that another process is still writing, whole lines only"""

    def __init__(self, path):
        self.path = Path(path)
        self.offset = 0
        self.partial = ""

    def lines(self):
        if not self.path.exists():
            return []
        with self.path.open(errors="replace") as handle:
            handle.seek(self.offset)
            text = handle.read()
            self.offset = handle.tell()
        text = self.partial + text
        *whole, self.partial = text.split("\n")
        return whole


def progress_lines(lines):
    return [line for line in lines if PROGRESS.search(line)]


def row_lines(text):
    """signoff's verdict on each row of the bench"""
    return [line for line in text.splitlines() if line.startswith("row ")]


def locked_value(log_text):
    found = LOCKED.findall(log_text)
    if not found:
        raise ValueError("the loop bench printed no locked line")
    return int(found[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--wire", default="1")
    parser.add_argument("--out", default="build/signoff/lock")
    parser.add_argument("--plot", default="build/lock_tt.png")
    args = parser.parse_args()

    out = ROOT / args.out
    run = out / "spec" / "loop" / f"{args.corner}_wire_{float(args.wire):.1f}"
    transcript = out.parent / f"{out.name}_signoff.txt"
    transcript.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", "signoff/qclk.toml", "loop", "--corner", args.corner, "--at", f"wire={args.wire}",
               "--out", args.out]
    print(f"lock: {' '.join(command)}", flush=True)
    print(f"lock: the bench's whole log is {run.relative_to(ROOT)}/command.log", flush=True)

    # follow the bench's log while signoff runs it
    follower = Follower(run / "command.log")
    with transcript.open("w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        while process.poll() is None:
            for line in progress_lines(follower.lines()):
                print(line, flush=True)
            time.sleep(POLL_S)
    for line in progress_lines(follower.lines() + [follower.partial]):
        print(line, flush=True)

    # report each row, met or missed, since a missed row does not stop the plot
    verdict = transcript.read_text(errors="replace")
    rows = row_lines(verdict)
    for line in rows:
        print(f"lock: {line}", flush=True)
    if rows:
        print(f"lock: signoff sim judges every row of the loop bench on this one run at wire={args.wire}; "
              "`signoff run` judges the rows named _wire2 on runs with the wire loads doubled", flush=True)
    log = run / "command.log"
    if not log.exists():
        print(verdict)
        print(f"lock: no bench log at {log.relative_to(ROOT)}")
        return 1
    try:
        locked = locked_value(log.read_text(errors="replace"))
    except ValueError as error:
        print(verdict)
        print(f"lock: {error}; see {log.relative_to(ROOT)}")
        return 1
    if not rows:
        print(verdict)
        print("lock: signoff gave no verdict on any row")
        return 1

    plot = ROOT / args.plot
    plot.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "benches/plot_lock.py"), str(run), str(plot)], check=True)
    print(f"locked = {locked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
