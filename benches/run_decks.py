#!/usr/bin/env python3
"""Run plain decks at the corner that signoff gives"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|failed!$")


def prepared(deck, header, netlist, params=None):
    """The deck with its own model and cell includes replaced by the corner's header and netlist,
    and with the parameters in params set in place of the deck's own lines for them."""
    params = params or {}
    lines = deck.read_text().splitlines()
    kept = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    kept += [f".param {name}={value:.6g}" for name, value in params.items()]
    for line in lines[1:]:
        words = re.match(r"(?i)\s*\.param\s+(\w+)\s*=", line)
        if words and words[1].lower() in {name.lower() for name in params}:
            continue
        if re.match(r"(?i)\s*\.lib\s", line) or re.match(r"(?i)\s*\.include\s+\S*cells/(bias|phases|chargeamp|lead|quantizer|drivers)\.spice", line):
            continue
        if re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            continue
        kept.append(re.sub(r"(?i)(\.include\s+)\.\./", rf"\g<1>{ROOT}/", line))
    return "\n".join(kept) + "\n"


def run(deck, folder, header, netlist, params=None):
    """Run one deck at the corner in folder and return its log; a failed run raises RuntimeError."""
    path = Path(folder) / deck.name
    path.write_text(prepared(deck, header, netlist, params))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    if done.returncode != 0 or FAILED.search(text):
        raise RuntimeError(f"ngspice failed on {deck.name}; see {path.with_suffix('.log')}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+", type=Path)
    args = parser.parse_args(argv)
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        print("run_decks: run me from signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are unset)", file=sys.stderr)
        return 2
    for deck in args.decks:
        if not deck.is_file():
            print(f"run_decks: {deck} is missing", file=sys.stderr)
            return 2
        print(f"run_decks: {deck.name} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
        try:
            text = run(deck, folder, header, netlist)
        except RuntimeError as error:
            print(f"run_decks: {error}", file=sys.stderr)
            return 1
        figures = [line.strip() for line in text.splitlines() if FIGURE.match(line)]
        if not figures:
            print(f"run_decks: {deck.name} printed no figure", file=sys.stderr)
            return 1
        for line in figures:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
