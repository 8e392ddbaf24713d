# Abort toggled the phase

In the sequence testbench at tt an abort returned to the wait step in the wrong phase. The toggle was the end timer's output gated by the abort latch, and when the end reset cleared the abort latch a few nanoseconds before the timer had discharged, the toggle rose. The toggle is now gated by the empty and swap latches instead, so it can only rise while one of them is set.
