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

Tighter settings moved them as well. The filter at ss_cold and ff_hot, 698 MHz was run in copies of
the project with a tighter check (trtol 3 and 1) and with the step cap halved to 12.5 ps:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - trtol, cap
     - Timepoints a us
     - Width, MHz
     - Rejection, dB
     - Gain, dB
     - Smallest gap, ps
   * - ss_cold, 698
     - 7, 25 ps (CI)
     - 41,800
     - 1.5348
     - 6.521
     - 9.384
     - -37.5
   * - ss_cold, 698
     - 20, 25 ps
     - 40,000
     - 1.4790
     - 6.699
     - 9.615
     - -32.2
   * - ss_cold, 698
     - 3, 25 ps
     - 51,800
     - 1.4832
     - 6.671
     - 9.563
     - -34.4
   * - ss_cold, 698
     - 1, 25 ps
     - 80,700
     - 1.4826
     - 6.684
     - 9.559
     - -33.2
   * - ss_cold, 698
     - 7, 12.5 ps
     - 80,000
     - 1.4890
     - 6.680
     - 9.559
     - -31.8
   * - ss_cold, 698
     - 3, 12.5 ps
     - 80,200
     - 1.4852
     - 6.688
     - 9.577
     - -31.8
   * - ff_hot, 698
     - 7, 25 ps (CI)
     - 44,500
     - 1.8347
     - 5.230
     - 11.430
     - -47.2
   * - ff_hot, 698
     - 20, 25 ps
     - 40,000
     - 1.8723
     - 5.109
     - 11.271
     - -47.3
   * - ff_hot, 698
     - 3, 25 ps
     - 66,100
     - 1.8413
     - 5.184
     - 11.389
     - -46.5
   * - ff_hot, 698
     - 1, 25 ps
     - 114,200
     - 1.8209
     - 5.260
     - 11.524
     - -42.2
   * - ff_hot, 698
     - 7, 12.5 ps
     - 80,200
     - 1.8286
     - 5.226
     - 11.405
     - -38.2
   * - ff_hot, 698
     - 3, 12.5 ps
     - 85,200
     - 1.8002
     - 5.275
     - 11.490
     - -37.7

At ss_cold every finer setting agrees within 0.5% of width and 0.02 dB, about 1.485 MHz and
6.68 dB, and the CI's own setting reads the width 3.3% wide and the gain 0.18 dB low. At ff_hot the
finer settings still spread by 2.3% of width and 0.09 dB, and the overlap at Vth reads about 9 ps
smaller with the 12.5 ps cap, where each 33 ps gate edge gets more than one step. Every row holds in
every run (width 1.479 MHz and rejection 5.109 dB at worst), but the CI's figures carry an error of
about 3% of width, 0.1 dB of rejection and up to 10 ps of gap, and the comparison's own bounds of
0.02 dB and 0.3% are finer than the filter bench resolves.

Fix
---

trtol stays at its default and the lever was not taken. A cheaper timepoint has to come from fewer
transistors evaluated at each iteration, not from a looser solver.

The CI keeps its 25 ps cap and default check, because the finer settings take about twice the
timepoints. The width at ss_cold, the binding width, is therefore read about 3% wide: its margin is
about 6% where the CI run reads 9.6%, against the project's target of 5%. The error stands in the
pending list as step_convergence until the cost of a timepoint allows the finer setting in CI.
