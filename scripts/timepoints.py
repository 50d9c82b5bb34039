#!/usr/bin/env python3
"""Accepted and rejected time points of every ngspice deck that a bench ran: each deck in the
bench's run folder is run again in its own folder with `rusage all` before its last .endc (or,
where its control section comes from an included file, in a control section of its own before
.end), and the counts that ngspice prints are summed. The first run's figures are not read; the second run
overwrites its data files with the same values."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

COUNTS = {"accepted": r"Accepted timepoints\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)"}


def decks(folder):
    """Decks that a bench ran: a file ending .sp beside a run log."""
    return [path for path in sorted(Path(folder).rglob("*.sp"))
            if not path.stem.endswith("_timepoints") and (path.parent / "run.log").is_file()]


def count(deck, timeout):
    text = deck.read_text(errors="replace")
    endings = list(re.finditer(r"^\.endc\b", text, re.MULTILINE | re.IGNORECASE))
    if endings:
        cut = endings[-1].start()
        added = "rusage all\n"
    else:
        ends = list(re.finditer(r"^\.end\b", text, re.MULTILINE | re.IGNORECASE))
        if not ends:
            raise RuntimeError(f"{deck}: neither .endc nor .end")
        cut = ends[-1].start()
        added = ".control\nrusage all\n.endc\n"
    counted = deck.with_name(deck.stem + "_timepoints.sp")
    counted.write_text(text[:cut] + added + text[cut:])
    ran = subprocess.run(["ngspice", "-b", counted.name], cwd=deck.parent, capture_output=True, text=True,
                         timeout=timeout)
    log = ran.stdout + ran.stderr
    if ran.returncode != 0:
        raise RuntimeError(f"{counted}: ngspice exited with {ran.returncode}")
    figures = {}
    for name, pattern in COUNTS.items():
        values = [int(value) for value in re.findall(pattern, log)]
        if not values:
            raise RuntimeError(f"{counted}: no '{name}' count in ngspice's output")
        figures[name] = values[-1]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("folder", help="the bench's run folder (signoff sim --out)")
    parser.add_argument("--timeout", type=float, default=1800, help="seconds for one deck")
    args = parser.parse_args()
    found = decks(args.folder)
    if not found:
        print(f"timepoints: no deck in {args.folder}", file=sys.stderr)
        return 1
    total = {name: 0 for name in COUNTS}
    try:
        for deck in found:
            for name, value in count(deck, args.timeout).items():
                total[name] += value
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"timepoints: {error}", file=sys.stderr)
        return 1
    print(f"{args.bench} decks={len(found)} accepted={total['accepted']} rejected={total['rejected']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
