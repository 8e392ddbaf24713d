"""Behavioural model of the harvester, per half cycle (not built yet)."""

import sys


def main(argv=None):
    print("odeph.model: the model is not built yet; it comes after corners and mismatch are closed", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
