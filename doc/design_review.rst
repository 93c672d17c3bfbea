Second review of the plan: cases
================================

Cases found by reading the plan and the specification (a second review, after the first one's
findings F1-F15). Each case that held for the plan is entered here in the project's words, with
what answers it.

Case 1: the enable and mode flops switched during the pulses they gate
-----------------------------------------------------------------------
The plan retimed the output enable on tb6 and the mode on tb7. In x4, t6 is a set tap, so the tb6
edge that starts a set pulse also clocked the enable flop, whose output then changed inside that
pulse: at start or stop the latch saw a cut set pulse and could set late or not at all. Likewise
the mode flop on tb7 changed during t7's reset pulse on a switch from x4 to x2; a missed reset
leaves clk_out high from t6 to the next t2 (417 ps instead of 104 ps at 1.2 GHz). No locked row
would see it.

Fix: the enable flop is clocked by tb7 and the mode flop by tb0 (spice/combiner.sp). The enable
then changes after t7's reset pulse and before t0's set pulse; the mode changes after t0's pulse
(t0 sets in both modes) and before t1's. Every tap still carries one flop clock, real or dummy.

Test: the combiner's unit bench (bench/unit/combiner*.sp) switches the mode x4 -> x2 -> x4 and the
enable 0 -> 1 -> 0 in one transient and prints the shortest high or low time of clk against 45 %
of the output period. Result: see doc/review.md.
