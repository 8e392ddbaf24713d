"""Copy a deck with its solver tolerances ten times tighter. Usage: tighten.py DECK OUTPUT"""

import re
import sys

DEFAULTS = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14}


def tighten(line):
    values = dict(DEFAULTS)
    for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line):
        if name in values:
            values[name] = float(value)
    kept = " ".join(word for word in line.split()[1:] if word.split("=")[0] not in DEFAULTS)
    tight = " ".join(f"{name}={value / 10:g}" for name, value in values.items())
    return f".options {kept} {tight}".replace("  ", " ")


def main(deck, output):
    lines = open(deck).read().split("\n")
    options = [index for index, line in enumerate(lines) if line.lower().startswith(".options")]
    if len(options) != 1:
        sys.exit(f"tighten.py: {deck} has {len(options)} .options lines, expected one")
    lines[options[0]] = tighten(lines[options[0]])
    lines[0] += " (tolerances ten times tighter)"
    open(output, "w").write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
