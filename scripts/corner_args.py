#!/usr/bin/env python3
"""Map CORNER and TEMP to the arguments of `signoff sim`."""
import sys
import tomllib


def corner_args(corners, corner, temp):
    by_name = {c["name"]: c for c in corners}
    if corner in by_name:
        chosen = by_name[corner]
    else:
        same_process = [c for c in corners if c["process"] == corner]
        if not same_process:
            names = sorted(set(by_name) | {c["process"] for c in corners})
            raise ValueError(f"unknown corner '{corner}' (known: {' '.join(names)})")
        if temp is None:
            raise ValueError(f"corner '{corner}' is a process; give TEMP too")
        chosen = min(same_process, key=lambda c: (abs(c["temp"] - temp), c["name"]))
    args = ["--corner", chosen["name"]]
    if temp is not None and temp != chosen["temp"]:
        args += ["--at", f"temp={temp:g}"]
    return args


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: corner_args.py LIMITS CORNER [TEMP]", file=sys.stderr)
        return 2
    limits, corner = argv[1], argv[2]
    try:
        temp = float(argv[3]) if len(argv) == 4 and argv[3] != "" else None
    except ValueError:
        print(f"error: TEMP '{argv[3]}' is not a number", file=sys.stderr)
        return 1
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if temp is not None and not -40 <= temp <= 125:
        print(f"error: TEMP {temp:g} is outside -40 to 125 C", file=sys.stderr)
        return 1
    try:
        print(" ".join(corner_args(corners, corner, temp)))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
