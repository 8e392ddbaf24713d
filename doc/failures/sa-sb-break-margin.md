# SA and SB overlapped by almost nothing on equal command edges

With a 3u/0.45u pull-up in the last stage of the SA and SB drivers, an energize run at tt with SB falling and SA rising at the same instant (tsa=100n) left only 1.25 ns between SB's gate falling through 0.5 V and SA's gate rising through it. We cut that pull-up to 1u/1u, so the same run now gives 11 ns of break, while the pull-downs stay at 64u for a fast turn-off.
