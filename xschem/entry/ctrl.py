"""The sequencer's device list, written with gate macros. Usage: ctrl.py OUTPUT.dev"""

import sys

from gates import Cell

# timer sizes: name -> (rhigh length, cmim side)
T = {"blank": ("136u", "18u"), "limit": ("660u", "36u"), "empty": ("653u", "26u"), "end": ("112u", "11.5u")}

c = Cell()
for p, k in [("PK", "in"), ("ZC", "in"), ("LX", "in"), ("BGA", "in"), ("BGB", "in"), ("POR", "in"),
             ("SA", "out"), ("SB", "out"), ("GA", "out"), ("GB", "out"), ("SN", "out"), ("ZEN", "out"),
             ("RST", "out"), ("VST", "inout"), ("GND", "inout")]:
    c.port(p, k)


def timer(name, drive, driveb, out_b, note):
    r, s = T[name]
    node = f"{name}_rc"
    c.raw(f"R{name} {drive} {node} rhigh w=0.5u l={r} ; {note}")
    c.raw(f"C{name} {node} GND cap_cmim w={s} l={s} ; {s} square")
    c.nmos(node, driveb, "GND", "1u", note="fast discharge between runs")
    c.schmitt(node, out_b, note="Schmitt, no current at the rails")


# reset
c.inv("POR", "porb", note="reset input")
c.inv("porb", "reset")

# peak edge, wait step only
c.schmitt("PK", "pk_sb", note="PK edges are slow, so square them first")
c.inv("pk_sb", "pk_s")
c.inv("pk_s", "pk_d1", "0.5u", "1u", "2u", note="L 2u for a pulse of a few ns")
c.inv("pk_d1", "pk_d2", "0.5u", "1u", "2u")
c.inv("pk_d2", "pk_d3", "0.5u", "1u", "2u")
c.nor(["pk_s", "pk_d3"], "pk_fall")
c.nand(["pk_fall", "idle", "porb"], "start_b")
c.inv("start_b", "start")

# energize
c.nor_latch(["start"], ["de", "ab", "reset"], "en", "enb", note="energize latch")
timer("blank", "en", "enb", "blank_b", "300 ns ZC blanking")
c.inv("blank_b", "blank_done")
timer("limit", "en", "enb", "limit_b", "energize timeout, 5.5 us at tt")
c.nor_latch(["ZC"], ["enb"], "zc_seen", "zc_seen_b", note="ZC has risen")
c.nand(["en", "blank_done"], "late_b")
c.nor(["late_b", "zc_seen_b", "ZC"], "zc_fall")
c.nor(["late_b", "zc_seen"], "abort_set")
c.nor(["enb", "limit_b"], "limit_hit")

# de-energize
c.nor_latch(["zc_fall", "limit_hit"], ["em", "reset"], "de", "deb", note="de-energize latch")
c.inv("LX", "lx_low", "1u", "3u", note="trips near VST/2")
c.inv("lx_low", "lx_high")
c.nor_latch(["lx_high"], ["deb"], "arm", "armb", note="LX has risen in this transfer")
c.nor(["deb", "armb", "lx_high"], "lx_back")
timer("empty", "de", "deb", "empty_b", "3 us empty timeout")
c.nor(["deb", "empty_b"], "empty_hit")

# empty, abort and swap steps, ended by one 100 ns timer
c.nor_latch(["lx_back", "empty_hit"], ["end_reset", "reset"], "em", "emb", note="empty latch")
c.nor_latch(["abort_set"], ["end_reset", "reset"], "ab", "abb", note="abort latch")
c.nand(["p", "BGB"], "bg_b1")
c.nand(["pb", "BGA"], "bg_a1")
c.nand(["bg_b1", "bg_a1"], "bg_rel")
c.nand(["wait", "bg_rel", "porb"], "swap_set_b")
c.inv("swap_set_b", "swap_set")
c.nor_latch(["swap_set"], ["end_reset", "reset"], "sw", "swb", note="swap latch")
c.nand(["emb", "swb", "abb"], "step")
c.inv("step", "stepb")
timer("end", "step", "stepb", "end_b", "100 ns end step")
c.inv("end_b", "end_done")
c.nand(["emb", "swb"], "em_or_sw")
c.inv("em_or_sw", "em_or_sw_b")
c.nor(["end_b", "em_or_sw_b"], "toggle", note="no toggle after an abort")
c.inv("end_done", "end_d1", "0.5u", "1u", "2u", note="holds the step until the phase has toggled")
c.inv("end_d1", "end_d2", "0.5u", "1u", "2u")
c.inv("end_d2", "end_d3", "0.5u", "1u", "2u")
c.inv("end_d3", "end_d4", "0.5u", "1u", "2u")
c.inv("end_d4", "end_d5", "0.5u", "1u", "2u")
c.inv("end_d5", "end_reset")

# wait step
c.nor(["de", "em", "ab", "sw"], "idle", note="wait step, apart from energize")
c.nand(["enb", "deb", "emb"], "busy1")
c.nand(["abb", "swb"], "busy2")
c.nor(["busy1", "busy2"], "wait")

# phase flip-flop, toggled at the end of a transfer or a swap
c.inv("toggle", "toggle_d1", "0.5u", "1u", "1u", note="non-overlapping master and slave enables")
c.inv("toggle_d1", "toggle_d2", "0.5u", "1u", "1u")
c.nor(["toggle", "toggle_d2"], "master_en")
c.nand(["toggle", "toggle_d2"], "slave_enb")
c.inv("slave_enb", "slave_en")
c.nand(["pb", "master_en"], "ms_b", note="master")
c.nand(["p", "master_en"], "mr_b")
c.nand(["ms_b", "mb"], "m")
c.nand(["mr_b", "m"], "mb")
c.nand(["m", "slave_en"], "ss_b", note="slave, reset to phase A")
c.nand(["mb", "slave_en"], "sr_b")
c.nand(["ss_b", "pb"], "p")
c.nand(["sr_b", "p", "porb"], "pb")

# input switch select: follows the phase in wait, the other terminal in energize
c.nand(["wait", "p"], "sel_a1", note="select set")
c.nand(["en", "pb"], "sel_a2")
c.nand(["sel_a1", "sel_a2"], "sel_set")
c.nand(["wait", "pb"], "sel_b1", note="select reset")
c.nand(["en", "p"], "sel_b2")
c.nand(["sel_b1", "sel_b2"], "sel_reset")
c.nor_latch(["sel_set"], ["sel_reset"], "sel", "selb", note="select latch")

# break-before-make
c.nor(["selb", "sb_late"], "sa_n", note="SA waits for SB off")
c.inv("sa_n", "sa_i", "1u", "2u")
c.inv("sa_i", "SA", "2u", "4u", note="2u/4u, 50 fF in about 1 ns")
c.inv("SA", "sa_d1", "0.5u", "1u", "4u", note="non-overlap delay")
c.inv("sa_d1", "sa_late", "0.5u", "1u", "4u")
c.nor(["sel", "sa_late"], "sb_n", note="SB waits for SA off")
c.inv("sb_n", "sb_i", "1u", "2u")
c.inv("sb_i", "SB", "2u", "4u", note="2u/4u, 50 fF in about 1 ns")
c.inv("SB", "sb_d1", "0.5u", "1u", "4u", note="non-overlap delay")
c.inv("sb_d1", "sb_late", "0.5u", "1u", "4u")

# clamps, ground switch, ZCD enable, peak detector reset
c.nor(["p", "de", "em", "sw"], "ga_n", "0.5u", "3u", note="GA in phase B or from de-energize on")
c.inv("ga_n", "GA", "2u", "4u", note="2u/4u output")
c.nor(["pb", "de", "em", "sw"], "gb_n", "0.5u", "3u", note="GB in phase A or from de-energize on")
c.inv("gb_n", "GB", "2u", "4u", note="2u/4u output")
c.inv("deb", "sn_i", "1u", "2u")
c.inv("sn_i", "SN", "2u", "4u", note="2u/4u output")
c.inv("en", "zen_i", "1u", "2u")
c.inv("zen_i", "ZEN", "2u", "4u", note="2u/4u output")
c.nor(["de", "em", "ab"], "rst_n1")
c.nor(["sw", "reset"], "rst_n2")
c.nand(["rst_n1", "rst_n2"], "rst_i")
c.inv("rst_i", "rst_ib", "1u", "2u")
c.inv("rst_ib", "RST", "2u", "4u", note="2u/4u output")

# wire loads
for p in ["PK", "ZC", "LX", "BGA", "BGB", "POR", "SA", "SB", "GA", "GB", "SN", "ZEN", "RST"]:
    c.raw(f"Cw{p.lower()} {p} GND cparasitic C=5f ; {p} wiring")
c.raw("Cwvst VST GND cparasitic C=50f ; supply wiring")
c.lines.insert(0, "# Written by xschem/entry/ctrl.py; edit that script, not this list")
c.write(sys.argv[1])
