#!/usr/bin/env python3
"""Reject a leaf netlist that xschem wrote incompletely."""
import re
import sys


def check(text, cell):
    problems = []
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        problems.append(f"no .subckt {cell}")
    if not re.search(r"^\.ends\b", text, re.M | re.I):
        problems.append("no .ends")

    # join continuation lines before reading devices
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), "")
        if "fet" in model:
            for key in ("ad", "as", "pd", "ps"):
                match = re.search(rf"\b{key}=([^\s]+)", line, re.I)
                if not match:
                    problems.append(f"{words[0]}: no {key}")
                    continue
                try:
                    float(match.group(1))
                except ValueError:
                    problems.append(f"{words[0]}: {key} is not a number")
        if model.startswith("sky130_fd_pr__cap") and "cap_mim_m3_1" not in model:
            problems.append(f"{words[0]}: capacitor is not cap_mim_m3_1")
    return problems


def main(argv):
    if len(argv) != 3:
        print("usage: netcheck.py NETLIST CELL", file=sys.stderr)
        return 2
    path, cell = argv[1], argv[2]
    try:
        text = open(path).read()
    except OSError as error:
        print(f"netcheck: {error}", file=sys.stderr)
        return 1
    problems = check(text, cell)
    for problem in problems:
        print(f"netcheck: {path}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
