#!/usr/bin/env python3
"""Place a leaf cell's devices in an xschem schematic and symbol from its device list.

Usage: place.py CELL.dev OUTDIR   -> OUTDIR/CELL.sch and OUTDIR/CELL.sym

Device list format (one per line, '#' starts a line comment, ';' starts the device's note):
  port NAME in|out|inout
  M<name> D G S B sg13_hv_nmos|sg13_hv_pmos w=.. l=.. [ng=..] [m=..] ; note
  Q<name> C B E S npn13G2 [Nx=..] [selft=0] ; note   (4-terminal symbol)
  R<name> P M rhigh w=.. l=.. [b=..] [m=..] ; note
  C<name> c0 c1 cap_cmim w=.. l=.. [m=..] ; note
  C<name> c0 c1 cparasitic C=10f ; note
  Q<name> collector base emitter pnpMPA w=.. l=.. ; note
Nets join by label name. Every rhigh body goes to GND, the substrate tie of the cell.
"""
import sys, re, os

SYMS = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
                     "model=sg13_hv_nmos spiceprefix=X", ["w", "l", "ng", "m"], {"ng": "1", "m": "1"}),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
                     "model=sg13_hv_pmos spiceprefix=X", ["w", "l", "ng", "m"], {"ng": "1", "m": "1"}),
    "npn13G2": ("sg13g2_pr/npn13G2.sym", [("C", 20, -30), ("B", -20, 0), ("E", 20, 30), ("S", 20, 0)],
                "model=npn13G2 spiceprefix=X", ["Nx"], {"Nx": "1"}),
    "rhigh": ("sg13g2_pr/rhigh.sym", [("P", 0, -30), ("M", 0, 30)],
              "model=rhigh body=GND spiceprefix=X", ["w", "l", "b", "m"], {"b": "0", "m": "1"}),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)],
                 "model=cap_cmim spiceprefix=X", ["w", "l", "m"], {"m": "1"}),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", [("c0", 0, -30), ("c1", 0, 30)],
                   "model=cparasitic spiceprefix=X", ["C"], {}),
    "pnpMPA": ("sg13g2_pr/pnpMPA.sym", [("collector", 20, 30), ("base", -20, 0), ("emitter", 20, -30)],
               "model=pnpMPA spiceprefix=X", ["w", "l", "m"], {"m": "1"}),
}
PINSYM = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def parse(path):
    ports, devs = [], []
    for raw in open(path):
        line = raw.split("#", 1)[0].rstrip() if not raw.lstrip().startswith("#") else ""
        if not line.strip():
            continue
        body, _, note = line.partition(";")
        words = body.split()
        if words[0] == "port":
            ports.append((words[1], words[2]))
            continue
        name = words[0]
        kw = [w for w in words[1:] if "=" in w]
        pos = [w for w in words[1:] if "=" not in w]
        model = pos[-1]
        nets = pos[:-1]
        if model not in SYMS:
            sys.exit(f"{path}: unknown model {model} on {name}")
        params = dict(w.split("=", 1) for w in kw)
        if len(nets) != len(SYMS[model][1]):
            sys.exit(f"{path}: {name} needs {len(SYMS[model][1])} nets, has {len(nets)}")
        devs.append((name, nets, model, params, note.strip()))
    return ports, devs


def main():
    src, out = sys.argv[1], sys.argv[2]
    cell = os.path.splitext(os.path.basename(src))[0]
    ports, devs = parse(src)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Placed by xschem/entry/place.py from xschem/entry/{cell}.dev; edit the device list, not this file}} -200 -120 0 0 0.3 0.3 {{}}"]
    for i, (name, kind) in enumerate(ports):
        lines.append(f"C {{{PINSYM[kind]}}} -200 {i * 40} 0 0 {{name=p{i} lab={name}}}")
    col_w, row_h, per_row = 420, 160, 5
    label = 0
    for k, (name, nets, model, params, note) in enumerate(devs):
        sym, pins, fixed, keys, defaults = SYMS[model]
        x, y = (k % per_row) * col_w, (k // per_row) * row_h
        vals = dict(defaults)
        vals.update(params)
        # The npn13G2 symbol passes only Nx, so selft rides in the same string.
        if model == "npn13G2" and "selft" in vals:
            vals["Nx"] = f'"{vals["Nx"]} selft={vals["selft"]}"'
        attrs = " ".join(f"{key}={vals[key]}" for key in keys if key in vals)
        lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {attrs} {fixed}}}")
        for (pin, px, py), net in zip(pins, nets):
            flip = 1 if px < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
            label += 1
        if note:
            lines.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")
    open(os.path.join(out, cell + ".sch"), "w").write("\n".join(lines) + "\n")

    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    h = max(len(left), len(right)) * 20 + 20
    sym = ["v {xschem version=3.4.5 file_version=1.2}",
           'G {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -80 -10 80 -10 {{}}", f"L 4 -80 {h - 10} 80 {h - 10} {{}}",
           f"L 4 -80 -10 -80 {h - 10} {{}}", f"L 4 80 -10 80 {h - 10} {{}}",
           f"T {{@symname}} -60 -30 0 0 0.3 0.3 {{}}", f"T {{@name}} -60 {h} 0 0 0.2 0.2 {{}}"]
    # pin order: port lines in the device list
    for name, kind in ports:
        side = left if kind == "in" else right
        i = side.index((name, kind))
        y = i * 20 + 10
        if kind == "in":
            sym.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={name} dir=in}}")
            sym.append(f"L 4 -100 {y} -80 {y} {{}}")
            sym.append(f"T {{{name}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            sym.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={name} dir={kind}}}")
            sym.append(f"L 4 80 {y} 100 {y} {{}}")
            sym.append(f"T {{{name}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    open(os.path.join(out, cell + ".sym"), "w").write("\n".join(sym) + "\n")


main()
