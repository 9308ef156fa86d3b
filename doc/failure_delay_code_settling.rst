Delay code settling slower than the bench window
================================================

What was seen
-------------

At ss_cold, 698 MHz, the first adjacent-gate transition in the code 4 window still had the timing
of code 3 (-12.8 ps against +7.4 ps for the rest), which the bench read as the worst overlap.

Cause
-----

Each select line came from a NOR4 with four 0.42 um pfets in series, which at ss_cold took a few
nanoseconds to raise the select of the new path through its pass gates and NAND inputs. The bench
measured from two LO periods after the code change.

Fix
---

The decoder pfets are 1 um, and the bench holds each code for eight LO periods and measures the
three whole periods before the last. The code is static in use, so only the bench needed the time.

Runs
----

The pulsegen bench at ss_cold, 698 MHz.
