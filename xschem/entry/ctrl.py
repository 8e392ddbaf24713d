"""The sequencer's device list, written with gate macros. Usage: ctrl.py OUTPUT.dev

Each step is a latch of one complex gate and an inverter. The phase toggles through two
latches that never change together: SA and SB take the phase at energize, and the phase
takes SA and SB in the empty step. Timers are rhigh into cmim, read by long inverters.
POR breaks the loop of every latch, so nothing in the cell is bistable while it is asserted,
even at a storage voltage where POR reaches only part of VST.
"""

import sys

from gates import Cell, Pin

c = Cell()
for name, kind in [("PK", "in"), ("ZC", "in"), ("LX", "in"), ("BGA", "in"), ("BGB", "in"), ("POR", "in"),
                   ("SA", "out"), ("SB", "out"), ("GA", "out"), ("GB", "out"), ("SN", "out"), ("ZEN", "out"),
                   ("RST", "out"), ("VST", "inout"), ("GND", "inout")]:
    c.port(name, kind)

# reset and wait step; POR is read by a low-threshold inverter, because below about 0.9 V the
# reference's POR reaches only a quarter to a half of VST
c.mos("n", "por_b", "POR", "GND", "2u", note="2u/0.45u against a 0.45u/4u pull-up for a low threshold")
c.mos("p", "por_b", "POR", "VST", "0.45u", "4u", note="weak pull-up")
c.inv("por_b", "reset")
# NOR inputs are listed from VST down, so the input that moves most sits next to the output
# and the stack nodes above it mostly stay at VST
c.nor(["reset", "deenergize", "ZEN"], "ready", note="wait step out of reset, gates PK and the below-ground flags")

# PK drives only the armed and energize latches, through one long device each: a weak NMOS
# arms above about 0.7 VST and a weak PMOS starts below about 0.2 VST, so a PK that rests
# mid-rail does neither and draws about a microampere
pk_arm = Pin("PK", n="0.5u/16u", note="0.5u/16u, arms only above about 0.7 VST")
pk_start = Pin("PK", p="0.5u/12u", note="0.5u/12u, starts only below about 0.2 VST")
# PK's long device sits next to the output, so its channel charge lands on driven nodes when
# PK falls outside the wait step
c.gate("armed_b", ("s", ("p", "armed", pk_arm), "ready"), note="armed latch, set while PK is high")
c.inv("armed_b", "armed")

# energize once armed and PK is low; ends at de-energize, or at blanking without ZC (abort)
c.gate("energize", ("p", "reset", ("s", ("p", "armed_b", pk_start),
                                 ("p", "deenergize", "energize_b", ("s", "blank_done", "zc_seen_b")))),
       note="energize latch, reset first, then set")
c.inv("energize", "energize_b")
# ZEN takes reset as well, because the storage step drags an inverter's output up with VST
# before the gates have gain
c.nor(["reset", "energize_b"], "ZEN", "1u", "1.5u", note="ZCD enable, also drives the limit resistor")
c.gate("zc_seen_b", ("s", "ZEN", ("p", "zc_seen", "ZC")), note="ZC has risen in this energize step")
c.inv("zc_seen_b", "zc_seen")

# blanking and energize timeout
# The blanking timer is cleared from ZEN, not from energize. Its own abort pulls energize down
# first, and at fast with worst-case passives a clear on energize reset the timer before the
# latch had flipped, which held energize, blank_rc and blank_done mid-rail.
c.timer("ZEN", "energize_b", "blank_rc", "blank_done", "245u", "18u", "300 ns ZC blanking", falling=True)
c.timer("ZEN", "energize_b", "limit_rc", "limit_b", "1250u", "36u", "energize timeout, at least 3 us at ff")
c.nand(["ZC", "limit_b"], "zc_end", note="ZC low, or the timeout")

# de-energize, held through the empty step until the end timer
c.gate("deenergize_b", ("s", "end_b", "por_b",
                        ("p", "deenergize", ("s", "blank_done", "zc_seen", "zc_end"))), note="de-energize latch")
c.inv("deenergize_b", "deenergize", "1u", "2u", note="also drives the empty timeout resistor")

# empty step: LX has risen in this transfer and is back under VST/2, or the timeout
c.gate("lx_seen_b", ("s", "deenergize", ("p", "lx_seen", "LX")), note="LX has risen in this transfer")
c.inv("lx_seen_b", "lx_seen")
c.timer("deenergize", "deenergize_b", "timeout_rc", "timeout_b", "1240u", "26u", "3 us empty timeout")
c.gate("empty", ("p", "deenergize_b", ("s", ("p", "lx_seen_b", "LX"), "timeout_b", "empty_b")),
       note="empty latch, set-dominant, cleared with de-energize")
c.inv("empty", "empty_b")
c.timer("empty", "empty_b", "end_rc", "end_b", "162u", "11.5u", "100 ns empty step")

# phase, taken from SA and SB in the empty step, or swapped by a below-ground flag
c.gate("phase_b", ("p", "phase_a", ("s", "empty", "SB"), ("s", "BGB", "ready"), "reset"),
       note="phase latch, POR to phase A")
c.gate("phase_a", ("p", "phase_b", ("s", "empty", "SA"), ("s", "BGA", "ready")))

# input switches: the rising terminal in energize, the grounded one in the wait step; the
# latch releases one output only after the other has fallen
c.gate("SA", ("p", "SB", ("s", "ZEN", "phase_b"), ("s", "phase_a", "ready"), "reset"), "0.5u", "1.5u",
       note="SA and SB latch, POR to SB")
c.gate("SB", ("p", "SA", ("s", "ZEN", "phase_a"), ("s", "phase_b", "ready")), "0.5u", "1.5u")

# clamps, ground switch, peak detector reset
c.nand(["phase_a", "deenergize_b"], "GA", "1u", "2u", note="GA in phase B and from de-energize on")
c.nand(["phase_b", "deenergize_b"], "GB", "1u", "2u", note="GB in phase A and from de-energize on")
# SN is the OR of deenergize_b and empty, because empty only falls after deenergize_b has
# risen, so it cannot dip at the end step
c.nor(["deenergize_b", "empty"], "sn_b", note="SN off in de-energize only")
c.inv("sn_b", "SN", "1u", "2u")
c.nand(["deenergize_b", "por_b"], "RST", "1u", "2u", note="RST from de-energize to the end, and at POR")

# wire loads
for name in ["PK", "ZC", "LX", "BGA", "BGB", "POR", "SA", "SB", "GA", "GB", "SN", "ZEN", "RST"]:
    c.raw(f"Cw{name.lower()} {name} GND cparasitic C=5f ; {name} wiring")
c.raw("Cwvst VST GND cparasitic C=50f ; supply wiring")
c.lines.insert(0, "# Written by xschem/entry/ctrl.py; edit that script, not this list")
c.write(sys.argv[1])
