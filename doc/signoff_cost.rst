Sign-off cost
=============

Nearly all of the sign-off's time goes into transients of the whole filter, with its live LO chain,
the extracted quad, MIM array, test mux and Gm, and the load quad: about 42,000 timepoints a
simulated microsecond at the 25 ps step cap. The cost is therefore counted in simulated microseconds
of the whole filter, and each whole-filter bench prints its own as sim_us. A run's CPU time is its
microseconds times the machine's rate, which was 3.5 to 11.5 CPU minutes a microsecond on the
machines of this project, and the budget is judged at 11.5.

.. list-table:: Whole-filter microseconds of one .ci/run
   :header-rows: 1

   * - Bench
     - Runs
     - Before, us a run
     - Now, us a run
     - Before, us
     - Now, us
   * - filter
     - 6
     - 3.4
     - 3.2
     - 20.4
     - 19.2
   * - filter, mismatch samples
     - 5
     - 3.4
     - 1.87
     - 17.0
     - 9.3
   * - blocker
     - 6
     - 3.12
     - 3.0
     - 18.7
     - 18.0
   * - agreement
     - 6
     - 1.67
     - 1.67
     - 10.0
     - 10.0
   * - startup
     - 3
     - 0.75
     - 0.75
     - 2.3
     - 2.3
   * - all
     -
     -
     -
     - 68.4
     - 58.8

"Before" is the tree of bec1dd6. The levers below were compared with that tree's filter runs at tt,
ss_cold and ff_hot at both band edges (``signoff sim signoff/ketnpathfilter.toml filter --corner
tt,ss_cold,ff_hot --at flo=470e6,698e6 --samples 0`` on bec1dd6, whose figures equal those of the
CI run of 84ec99a). A lever is taken only where every figure stays within 0.02 dB, 0.3% of width
and 1 ps of gap.

Settling at 0.6 us
------------------

The filter's window now starts at 0.6 us, five baseband time constants of the slowest corner, and
each of its two transients is 0.1 us shorter. The comparison reads the same runs of bec1dd6 with the
window starting at 0.7 and at 0.6 us, which is exact, because a run's waveform up to 1.6 us does not
depend on where it stops.

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Gain, dB
     - Width, MHz
     - Rejection, dB
     - Smallest gap, ps
     - Largest gap, ps
   * - tt, 470
     - 12.1584 to 12.1552
     - 1.5331 to 1.5349
     - 6.3967 to 6.3972
     - -41.51, same
     - -30.68, same
   * - tt, 698
     - 10.8137 to 10.8131
     - 1.7643 to 1.7647
     - 5.6684 to 5.6706
     - -39.77, same
     - -29.64, same
   * - ss_cold, 470
     - 10.0800 to 10.0802
     - 1.5274 to 1.5289
     - 6.6023 to 6.6048
     - -43.56, same
     - -32.24 to -32.17
   * - ss_cold, 698
     - 9.3863 to 9.3842
     - 1.5342 to 1.5348
     - 6.5151 to 6.5213
     - -37.54, same
     - -22.09, same
   * - ff_hot, 470
     - 11.9836 to 11.9833
     - 1.7856 to 1.7862
     - 5.4237 to 5.4252
     - -52.91, same
     - -43.71, same
   * - ff_hot, 698
     - 11.4309 to 11.4304
     - 1.8340 to 1.8347
     - 5.2293 to 5.2303
     - -47.12 to -47.23
     - -35.90 to -35.98

The largest moves are 0.12% of width (tt, 470 MHz), 0.006 dB of rejection (ss_cold, 698 MHz),
0.003 dB of gain and 0.11 ps of gap. The lever was taken.

Mismatch samples on the centre and 3 MHz tones
----------------------------------------------

A mismatch sample feeds only the rejection row, so it now drops the 1 and 2 MHz tones and reads a
window of one 3 MHz cycle after 0.6 us. The centre, the 3 MHz tone and that tone's mirror are
fitted together, because the window does not hold whole LO periods. Each of its two transients is
0.93 us, against 1.7 us. The deck takes the short form when the kit's mismatch switch is on, and
the measurement script when signoff gives it a seed.

The comparison ran the short form without mismatch at the six points, in a copy of the project
whose filter deck forced it, and read it with the sample reading. The worse-side rejection is the
row's figure:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Rejection, dB, filter of bec1dd6
     - Rejection, dB, short form
     - Difference, dB
   * - tt, 470
     - 6.3967
     - 6.4041
     - +0.0074
   * - tt, 698
     - 5.6684
     - 5.6656
     - -0.0028
   * - ss_cold, 470
     - 6.6023
     - 6.5969
     - -0.0055
   * - ss_cold, 698
     - 6.5151
     - 6.5313
     - +0.0162
   * - ff_hot, 470
     - 5.4237
     - 5.4214
     - -0.0024
   * - ff_hot, 698
     - 5.2293
     - 5.2305
     - +0.0012

Every point is within 0.02 dB, and the lever was taken. The better side moves more, by up to
0.036 dB (ss_cold, 470 MHz, 6.777 against 6.741 dB), because it is read from a third of the time.
The short form reads no width, and the gates' gaps are not printed from it.

The blocker's centre alone at 0.6 us
------------------------------------

The blocker bench's centre-alone transient carries no blocker and so no blocker ring, and it now
settles for 0.6 us like the filter's tones. The blocked transients keep their 0.7 us, and a
blocker run is 3.0 us against 3.12. The comparison reads the blocker runs of the CI run of 4b348c9, whose
blocker deck is that of bec1dd6, with the centre-alone window starting at 0.7 and at 0.6 us:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Gain drop, dB, 0.7 us
     - Gain drop, dB, 0.6 us
   * - tt, 470
     - 0.1099
     - 0.1012
   * - tt, 698
     - 0.0508
     - 0.0444
   * - ss_cold, 470
     - 0.0457
     - 0.0459
   * - ss_cold, 698
     - 0.2996
     - 0.2952
   * - ff_hot, 470
     - 0.1064
     - 0.1045
   * - ff_hot, 698
     - 0.0881
     - 0.0831

The largest move is 0.009 dB (tt, 470 MHz), and the lever was taken.

Packing
-------

``make test`` runs the four drawn blocks' configurations beside the whole filter's, one core each,
instead of after it. They took 7 to 29 seconds each in the CI run of b28bb8f, so this saves well
under a minute, and the spec runs of the whole filter were already packed: 231 run minutes in
29 minutes on 8 cores in that run.

Levers not taken
----------------

- A looser truncation check (trtol 20) took 20% fewer iterations and moved the width by up to
  3.6%, so it was not taken (note "Loose truncation control moved the filter's figures").
- Runs that repeat each other across benches. The blocker's centre-alone run repeats the filter's
  centre gain and the agreement's transient repeats the filter's rejection, but signoff judges each
  locked row on the runs of the bench that its figure names (blocker.gain_drop_db,
  agreement.error_db), and benches share no runs. One command bench cannot print another bench's
  figures, and a bench that read another's run folder would be reading a result, not simulating.
  So each of the three benches keeps its own transients. This stands in the pending list with a
  reason that starts with "tool:".

What is left
------------

The levers taken cut 9.6 us of the 68.4. At 11.5 CPU minutes a microsecond the rest is about 676
CPU minutes of whole filter, against 560 for the whole CI, and a filter run of 3.2 us is about
37 minutes, against half of its 40. The budget is not met.

The lever that can reach it is the cost of a timepoint. Copies of a 0.15 us piece of the filter deck
at tt, 698 MHz, each with one part of the LO chain replaced by an ideal stand-in for the
measurement alone, were run side by side:

.. list-table::
   :header-rows: 1

   * - Piece
     - CPU seconds
     - Iterations
   * - the whole filter deck
     - 50.8
     - 42,414
   * - both delay muxes replaced by voltage followers
     - 34.3
     - 39,255
   * - both replicas replaced by voltage followers
     - 44.1
     - 40,157

In a second pair, the LO chain replaced by ideal 25% pulses into the quad's drivers took 20.0 CPU
seconds against 37.5 for the whole deck, at 1.46 times the iterations, so the LO chain is about
two thirds of the cost of an iteration, and the two delay muxes about a third. Every path's first
stage of a delay mux sees the clock, selected or not, so each clock edge evaluates six first stages
in each mux where one is used. A delay mux that loads one first stage through the code, with the
same steps, is the next step. It changes the LO chain's architecture, so it needs its own review.

Such a change cannot pass this note's comparison as the comparison stands. Where ngspice places its
timepoints on the switch-gate edges moves the width by about 3.5% and the rejection by up to
0.12 dB (note "Loose truncation control moved the filter's figures"), and any change to the gate
waveforms moves those timepoints. The bounds of 0.02 dB and 0.3% of width hold only for levers that
leave the waveforms alone, as the three taken here do.

Newton tolerances and merged devices
------------------------------------

Copies of the same 0.15 us piece of the filter deck at tt, 698 MHz (tones on, code 2), one thread
each, five run side by side on 8 cores, on the tree of 398de3a, with one option added to the deck's
``.option`` line:

.. list-table::
   :header-rows: 1

   * - Options added
     - CPU seconds
     - Iterations
     - Timepoints
   * - none
     - 33.3
     - 42,076
     - 6,714
   * - abstol=1e-10
     - 39.3
     - 42,026
     - 6,719
   * - vntol=1e-5
     - 33.3
     - 41,358
     - 6,714
   * - abstol=1e-10 vntol=1e-5
     - 34.4
     - 41,428
     - 6,716
   * - abstol=1e-9 chgtol=1e-15
     - 52.2
     - 71,421
     - 12,539

Looser Newton tolerances save no time: about 6.3 iterations a timepoint are taken whatever they are,
and the largest abstol rejected more timepoints. None was taken, and no filter run was made with
them.

A census of the flattened filter deck (718 instances, 299 of them MIM units of the extracted array)
found no two transistors of the LO chain with the same terminals and sizes except the two hold
pfets of each phase gate, so merging parallel devices into one with a multiplier would take 4 of the
266 LO-chain transistors. It was not done. The decoder's 44 transistors hold static levels: with
them replaced by ideal sources in a measurement copy, the same piece took 28.7 CPU seconds against
30.4 for the deck, run as a pair, so a static transistor costs about half of one that switches.

What is out of reach
--------------------

A filter run is two transients of 1.6 us, one a side, because a tone above the LO and its twin below
reach the same baseband frequency; each needs 0.6 us to settle and a window of whole periods of its
1 MHz grid (finding 26). So 3.2 us is the least a filter run can simulate while its rows keep their
meaning. At 11.5 CPU minutes a microsecond that is 36.8 minutes, against 20 (half of its 40).

The cost split above bounds what a leaner LO chain can give. With the chain replaced by ideal
pulses, the rest of the filter took 20.0 CPU seconds at 1.46 times the iterations, so it costs about
37% of an iteration of today's deck, and the LO chain the other 63%. A filter run within 20 minutes
at the slowest rate needs an iteration at 54% of today's cost, so the LO chain would have to cost
less than about 17% of today's iteration, 27% of its own cost now. Removing both delay muxes
entirely gave 68% (the piece with followers in their place). A delay mux that loads one first stage
would leave that run at about 25 minutes at best, and the squarer, divider, replicas and phase gates would
still have to lose about half of their cost. The whole CI's 560 CPU minutes need the whole filter
at about 72% of today's cost (58.8 us, about 70 CPU minutes of the rest); the delay muxes alone are
32%, so a lean delay mux can reach that total if it keeps almost none of their cost.

Three attempts are recorded here: the levers taken above (68.4 us to 58.8 us), the step and
truncation settings (note "Loose truncation control moved the filter's figures") and the Newton
tolerances and device census of this section. The budget of a filter run is out of reach with the
live LO chain as it is sized, and stays in the pending list as signoff_cost with these figures. The
lean delay mux is the one lever left with a measured saving; it changes every gate waveform, so it
cannot pass this note's comparison (the section before), and it is not built.
