"""The sequencer's device list, written with gate macros. Usage: ctrl.py OUTPUT.dev

Each step is a latch of one complex gate and an inverter. The phase toggles through two
latches that never change together: SA and SB take the phase at energize, and the phase
takes SA and SB once energize has ended. Timers are rhigh into cmim, read by long inverters.
"""

import sys

from gates import Cell, Pin

c = Cell()
for name, kind in [("PK", "in"), ("ZC", "in"), ("LX", "in"), ("BGA", "in"), ("BGB", "in"), ("POR", "in"),
                   ("SA", "out"), ("SB", "out"), ("GA", "out"), ("GB", "out"), ("SN", "out"), ("ZEN", "out"),
                   ("RST", "out"), ("VST", "inout"), ("GND", "inout")]:
    c.port(name, kind)

# inputs
c.inv("POR", "por_b")

# PK drives only the armed and energize latches, through one long device each: a weak NMOS
# arms above about 0.7 VST and a weak PMOS starts below about 0.2 VST, so a PK that rests
# mid-rail does neither and draws about a microampere
pk_arm = Pin("PK", n="0.5u/16u", note="0.5u/16u, arms only above about 0.7 VST")
pk_start = Pin("PK", p="0.5u/12u", note="0.5u/12u, starts only below about 0.2 VST")
c.gate("armed_b", ("s", "idle", "por_b", ("p", "armed", pk_arm)), note="armed latch, set while PK is high")
c.inv("armed_b", "armed")

# energize once armed and PK is low; ends at de-energize, or at blanking without ZC (abort)
c.gate("energize", ("s", ("p", "armed_b", pk_start),
                    ("p", "energize_b", "deenergize", "POR", ("s", "blank_done", "zc_seen_b"))),
       note="energize latch, set-dominant")
c.inv("energize", "energize_b")
c.inv("energize_b", "ZEN", "1u", "2u", note="ZCD enable, also drives the blank and limit resistors")
c.gate("zc_seen_b", ("s", "ZEN", ("p", "zc_seen", "ZC")), note="ZC has risen in this energize step")
c.inv("zc_seen_b", "zc_seen")

# blanking and energize timeout
c.timer("ZEN", "energize_b", "blank_rc", "blank_done_b", "245u", "18u", "300 ns ZC blanking")
c.inv("blank_done_b", "blank_done")
c.timer("ZEN", "energize_b", "limit_rc", "limit_b", "1250u", "36u", "energize timeout, at least 3 us at ff")
c.nand(["ZC", "limit_b"], "zc_end", note="ZC low, or the timeout")

# de-energize, held through the empty step until the end timer
c.gate("deenergize_b", ("s", "end_b", "por_b",
                        ("p", "deenergize", ("s", "blank_done", "zc_seen", "zc_end"))), note="de-energize latch")
c.inv("deenergize_b", "deenergize", "1u", "2u", note="also drives the empty timeout resistor")
c.nor(["ZEN", "deenergize"], "idle")
c.nor(["ZEN", "deenergize_b"], "dumping", note="de-energize after energize has ended")

# empty step: LX has risen in this transfer and is back under VST/2, or the timeout
c.gate("lx_seen_b", ("s", "deenergize", ("p", "lx_seen", "LX")), note="LX has risen in this transfer")
c.inv("lx_seen_b", "lx_seen")
c.timer("deenergize", "deenergize_b", "timeout_rc", "timeout_b", "1240u", "26u", "3 us empty timeout")
c.gate("empty", ("p", "deenergize_b", ("s", ("p", "lx_seen_b", "LX"), "timeout_b", "empty_b")),
       note="empty latch, set-dominant, cleared with de-energize")
c.inv("empty", "empty_b")
c.timer("empty", "empty_b", "end_rc", "end_b", "162u", "11.5u", "100 ns empty step")

# phase, taken from SA and SB once energize has ended, or swapped by a below-ground flag
c.gate("phase_b", ("p", "phase_a", ("s", "dumping", "SB"), ("s", "idle", "BGB"), "POR"),
       note="phase latch, POR to phase A")
c.gate("phase_a", ("p", "phase_b", ("s", "dumping", "SA"), ("s", "idle", "BGA")))

# input switches: the rising terminal in energize, the grounded one when idle; the latch
# releases one output only after the other has fallen
c.gate("SA", ("p", "SB", ("s", "ZEN", "phase_b"), ("s", "idle", "phase_a")), "0.5u", "1.5u",
       note="SA and SB latch")
c.gate("SB", ("p", "SA", ("s", "ZEN", "phase_a"), ("s", "idle", "phase_b")), "0.5u", "1.5u")

# clamps, ground switch, peak detector reset
c.nand(["phase_a", "deenergize_b"], "GA", "1u", "2u", note="GA in phase B and from de-energize on")
c.nand(["phase_b", "deenergize_b"], "GB", "1u", "2u", note="GB in phase A and from de-energize on")
c.nand(["deenergize", "empty_b"], "SN", "1u", "2u", note="SN off in de-energize only")
c.nand(["deenergize_b", "por_b"], "RST", "1u", "2u", note="RST from de-energize to the end, and at POR")

# wire loads
for name in ["PK", "ZC", "LX", "BGA", "BGB", "POR", "SA", "SB", "GA", "GB", "SN", "ZEN", "RST"]:
    c.raw(f"Cw{name.lower()} {name} GND cparasitic C=5f ; {name} wiring")
c.raw("Cwvst VST GND cparasitic C=50f ; supply wiring")
c.lines.insert(0, "# Written by xschem/entry/ctrl.py; edit that script, not this list")
c.write(sys.argv[1])
