"""Gate macros that expand to sg13_hv device lines of a place.py device list."""

LMIN = "0.45u"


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

    def nmos(self, d, g, s, w, l=LMIN, note="", b="GND", ng=1, tag=None):
        n = "M" + (tag or self.name("n"))
        extra = f" ng={ng}" if ng != 1 else ""
        self.raw(f"{n} {d} {g} {s} {b} sg13_hv_nmos w={w} l={l}{extra}" + (f" ; {note}" if note else ""))

    def pmos(self, d, g, s, w, l=LMIN, note="", b="VST", ng=1, tag=None):
        n = "M" + (tag or self.name("p"))
        extra = f" ng={ng}" if ng != 1 else ""
        self.raw(f"{n} {d} {g} {s} {b} sg13_hv_pmos w={w} l={l}{extra}" + (f" ; {note}" if note else ""))

    def inv(self, a, y, wn="0.5u", wp="1u", l=LMIN, note="", ngn=1, ngp=1):
        kind = "delay" if l != LMIN else "logic"
        self.nmos(y, a, "GND", wn, l, note or f"{wn}/{l} {kind}", ng=ngn)
        self.pmos(y, a, "VST", wp, l, f"{wp}/{l}, P twice N", ng=ngp)

    def nand(self, ins, y, wn="1u", wp="1u", l=LMIN, note=""):
        # series NMOS from y to GND, parallel PMOS
        prev = y
        for i, a in enumerate(ins):
            nxt = "GND" if i == len(ins) - 1 else self.name(f"{y}_s")
            self.nmos(prev, a, nxt, wn, l, (note if i == 0 else "") or f"{wn}/{l} NAND stack")
            prev = nxt
        for a in ins:
            self.pmos(y, a, "VST", wp, l, f"{wp}/{l} NAND pull-up")

    def nor(self, ins, y, wn="0.5u", wp=None, l=LMIN, note=""):
        wp = wp or f"{1.5 * len(ins):g}u"
        prev = "VST"
        for i, a in enumerate(ins):
            nxt = y if i == len(ins) - 1 else self.name(f"{y}_s")
            self.pmos(nxt, a, prev, wp, l, (note if i == 0 else "") or f"{wp}/{l}, stack of {len(ins)}")
            prev = nxt
        for a in ins:
            self.nmos(y, a, "GND", wn, l, f"{wn}/{l} NOR pull-down")

    def nor_latch(self, sets, resets, q, qb, note=""):
        # reset-dominant SR latch of two NOR gates
        self.nor(resets + [qb], q, note=note)
        self.nor(sets + [q], qb)

    def schmitt(self, a, y, wn="1u", wp="2u", l="1u", note=""):
        # inverting Schmitt trigger, six devices
        x, z = self.name(f"{y}_hi"), self.name(f"{y}_lo")
        self.nmos(z, a, "GND", wn, l, note)
        self.nmos(y, a, z, wn, l, f"{wn}/{l}, long L limits crowbar current")
        fb_l = LMIN
        self.nmos("VST", y, z, wn, fb_l, f"{wn}/{fb_l} feedback sets the rising trip")
        self.pmos(x, a, "VST", wp, l, f"{wp}/{l} input stack")
        self.pmos(y, a, x, wp, l, f"{wp}/{l} input stack")
        self.pmos("GND", y, x, wp, fb_l, f"{wp}/{fb_l} feedback sets the falling trip")

    def write(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")
