Loose truncation control moved the filter's figures
===================================================

A filter run spends most of its time evaluating devices, at about 5.3 Newton iterations a
timepoint. On a 0.15 us piece of the filter deck at tt, 698 MHz (the deck of the filter run of
bec1dd6, run alone with ``rusage all``) ngspice took 8019 timepoints, 1277 of them rejected by its
truncation-error check, and 42,414 iterations. With ``.option trtol=20`` every step sat at the
deck's 25 ps cap, none was rejected, and the same piece took 33,714 iterations, 20% fewer. Loosening
reltol to 2e-3 did much the same (33,324 iterations). Loosening vntol and abstol as well saved
nothing more.

The option went into the filter fixture, so the filter, blocker and agreement decks all took it, and
the filter bench was run at the six corner and band-edge points beside the runs of bec1dd6. Both
read their window from 0.6 us. A run cost 17% less CPU a simulated microsecond, but the figures
moved far past what the comparison allows (0.02 dB, 0.3% of width, 1 ps of gap):

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Width, MHz
     - Rejection, dB
     - Gain, dB
     - Smallest gap, ps
     - Largest gap, ps
   * - tt, 470
     - 1.5349 to 1.5713
     - 6.397 to 6.278
     - 12.155 to 12.016
     - -41.51 to -41.79
     - -30.68 to -31.05
   * - tt, 698
     - 1.7647 to 1.7665
     - 5.671 to 5.714
     - 10.813 to 10.896
     - -39.77 to -40.41
     - -29.64 to -31.16
   * - ss_cold, 470
     - 1.5289 to 1.4987
     - 6.605 to 6.732
     - 10.080 to 10.226
     - -43.56 to -42.11
     - -32.17 to -33.72
   * - ss_cold, 698
     - 1.5348 to 1.4790
     - 6.521 to 6.699
     - 9.384 to 9.615
     - -37.54 to -32.25
     - -22.09 to -23.72
   * - ff_hot, 470
     - 1.7862 to 1.7744
     - 5.425 to 5.461
     - 11.983 to 11.993
     - -52.91 to -54.43
     - -43.71 to -41.91
   * - ff_hot, 698
     - 1.8347 to 1.8723
     - 5.230 to 5.109
     - 11.430 to 11.271
     - -47.23 to -47.29
     - -35.98 to -41.97

Cause
-----

The truncation check is what places the extra timepoints on the fast switch-gate edges. The gates
rise and fall in 33 to 38 ps, and with trtol 20 each edge gets one or two 25 ps steps. The charge
that adjacent baseband capacitors share while two gates overlap at Vth then depends on where the
steps fall, and the centre gain, the width and the gaps move with it, in no fixed direction.

A tighter check moved them as well. The filter at ss_cold and ff_hot, 698 MHz with trtol 3, in a
copy of the project, took 51,800 and 66,100 timepoints a microsecond and read:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - trtol
     - Width, MHz
     - Rejection, dB
     - Gain, dB
     - Smallest gap, ps
   * - ss_cold, 698
     - 3, 7, 20
     - 1.4832, 1.5348, 1.4790
     - 6.671, 6.521, 6.699
     - 9.563, 9.384, 9.615
     - -34.38, -37.54, -32.25
   * - ff_hot, 698
     - 3, 7, 20
     - 1.8413, 1.8347, 1.8723
     - 5.184, 5.230, 5.109
     - 11.389, 11.430, 11.271
     - -46.54, -47.23, -47.29

The default (7) is not the middle of the three, so step placement alone moves the binding width by
about 3.5% and the binding rejection by up to 0.12 dB. Every row still holds in all three (width
1.479 MHz at worst, rejection 5.109 dB at worst), but the comparison's own bounds of 0.02 dB and
0.3% are finer than the filter bench resolves.

Fix
---

trtol stays at its default and the lever was not taken. A cheaper timepoint has to come from fewer
transistors evaluated at each iteration, not from a looser solver.
