# Energize latch never set by the peak edge

In the first sequence testbench run at tt, ZEN never rose after PK fell. The start pulse was gated by the wait step, and wait fell as soon as the energize latch began to switch, so the pulse cut itself off with the latch output at about 0.6 V. We now gate the start with an idle signal that leaves energize out (setting an already set latch is harmless), and the NOR latch pull-ups are widened with their stack height.
