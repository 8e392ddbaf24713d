"""Gate macros that expand to sg13_hv device lines of a place.py device list."""

LMIN = "0.45u"


def width(base, factor):
    return f"{float(base.rstrip('u')) * factor:g}u"


class Pin:
    """A gate input whose own NMOS or PMOS takes a fixed size, given as "w/l"."""

    def __init__(self, name, n=None, p=None, note=""):
        self.name, self.size, self.note = name, {"n": n, "p": p}, note


def depth(tree):
    # devices in series on the longest path through a pull-down tree
    if not isinstance(tree, tuple):
        return 1
    kind, *parts = tree
    sizes = [depth(part) for part in parts]
    return sum(sizes) if kind == "s" else max(sizes)


def dual(tree):
    if not isinstance(tree, tuple):
        return tree
    kind, *parts = tree
    return ("p" if kind == "s" else "s", *[dual(part) for part in parts])


class Cell:
    def __init__(self):
        self.lines = []
        self.count = {}

    def port(self, name, kind):
        self.lines.append(f"port {name} {kind}")

    def raw(self, line):
        self.lines.append(line)

    def name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def mos(self, kind, d, g, s, w, l=LMIN, note=""):
        body = "GND" if kind == "n" else "VST"
        model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        self.raw(f"M{self.name(kind)} {d} {g} {s} {body} {model} w={w} l={l}" + (f" ; {note}" if note else ""))

    def network(self, kind, tree, top, bottom, w, l, notes, stem):
        if not isinstance(tree, tuple):
            d, s = (top, bottom) if kind == "n" else (bottom, top)
            note = notes.pop(0) if len(notes) > 1 else notes[0]
            if isinstance(tree, Pin) and tree.size[kind]:
                w, l = tree.size[kind].split("/")
                note = tree.note or note
            self.mos(kind, d, getattr(tree, "name", tree), s, w, l, note)
            return
        part_kind, *parts = tree
        for i, part in enumerate(parts):
            if part_kind == "p":
                self.network(kind, part, top, bottom, w, l, notes, stem)
                continue
            end = bottom if i == len(parts) - 1 else self.name(f"{stem}_{kind}")
            self.network(kind, part, top, end, w, l, notes, stem)
            top = end

    def gate(self, y, pull_down, wn="0.5u", wp="1u", l=LMIN, note=""):
        # static CMOS gate: NMOS tree from y to GND, its dual in PMOS from VST to y, each
        # device widened by the stack height of its tree
        n_stack, p_stack = depth(pull_down), depth(dual(pull_down))
        n_size, p_size = f"{width(wn, n_stack)}/{l}", f"{width(wp, p_stack)}/{l}"
        n_note = f"{n_size}, stack of {n_stack}" if n_stack > 1 else f"{n_size} pull-down"
        p_note = f"{p_size}, stack of {p_stack}" if p_stack > 1 else f"{p_size} pull-up"
        self.network("n", pull_down, y, "GND", width(wn, n_stack), l, [note or n_note, n_note], y)
        self.network("p", dual(pull_down), "VST", y, width(wp, p_stack), l, [p_note], y)

    def inv(self, a, y, wn="0.5u", wp="1u", l=LMIN, note=""):
        self.gate(y, a, wn, wp, l, note or f"{wn}/{l} inverter")

    def nand(self, ins, y, wn="0.5u", wp="1u", note=""):
        self.gate(y, ("s", *ins), wn, wp, note=note)

    def nor(self, ins, y, wn="0.5u", wp="1u", note=""):
        self.gate(y, ("p", *ins), wn, wp, note=note)

    def timer(self, drive, drive_b, node, out, length, side, note, falling=False):
        # rhigh into cmim from a logic node, cleared at once when the drive falls, and read by
        # a long-channel inverter. A falling timer runs from drive_b down from VST, so its
        # reader gives the active-high output without another inverter.
        source = drive_b if falling else drive
        self.raw(f"R{node} {source} {node} rhigh w=0.5u l={length} ; {note}")
        self.raw(f"C{node} {node} GND cap_cmim w={side} l={side} ; {side} square")
        if falling:
            self.mos("p", node, drive, "VST", "2u", note="clears the timer, so its reader never idles mid-rail")
        else:
            self.mos("n", node, drive_b, "GND", "1u", note="clears the timer, so its reader never idles mid-rail")
        self.inv(node, out, "0.5u", "1.5u", "4u", note="L 4u holds the crowbar current to a few uA")

    def write(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")
