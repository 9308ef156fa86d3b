Design review
=============

The architecture plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. Each finding below came with a worked failing case. A second reading of
the plan added cases R1 to R4. The last column names the bench or the later part that covers the
case. Benches are the ones in the project's sign-off configuration, and "pending" means the part
is listed in the project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The selectivity budget had no quad-node capacitance. With 150 fF per side at 698 MHz the
       peak moves 0.4 MHz low and rejection at -3 MHz falls to about 4.2 dB at typical.
     - blocks a requirement
     - C_p budget of 50 fF per side (70 fF at most), C_BB chosen at the centre of the corner
       window, switches of 10 um with the quad node on their shared drain
     - rows rejection and width at every corner; project row quad_node_cap
   * - 2
     - The LO delay D moves 0.65 to 2.1 times typical over corners, so a D trimmed to T/8 opens a
       sliver in the next phase at ss_cold.
     - blocks a requirement at ss_cold
     - D fixed near 100 ps at tt, inside the clean window at both band edges
     - project row lo_pulses (filter bench) at every corner; pulsegen bench
   * - 3
     - A 35 ps delay step is one inverter, so odd codes invert the delayed clock and cut every pulse.
     - blocks a requirement
     - the delay mux sets the pulse width, with graded non-inverting paths and a replica mux
     - pulsegen bench over all eight codes
   * - 4
     - Adjacent phases shared an edge, so both gates sat above Vth for about 25 ps and cost about
       1 dB of rejection at 698 MHz.
     - blocks a requirement
     - the code opens a gap of tau, with no overlap at Vth and a gap under 10 ps
     - project rows lo_overlap and lo_gap (filter bench) at every corner; row main_mismatch
   * - 5
     - The blocker was applied above the LO only, while the lower side rejects up to 2.4 dB less.
     - can hide a failing row
     - blocker at +3 and -3 MHz, the worse side kept
     - row blocker; tests of the tone measurement
   * - 6
     - Straight-line interpolation in dB reads a 1.40 MHz single pole as 1.35 MHz.
     - loses margin
     - 1/abs(H)^2 interpolated linearly in offset squared
     - tests of the tone measurement, a single pole at the width limit
   * - 7
     - A tone at the LO with a symmetric grid puts LO-imbalance images on measured bins, moving
       rejection by up to 0.75 dB in the mismatch run.
     - loses margin
     - two transients, tones on one side each. The centre was first shifted 90 degrees and
       power-averaged, and is now in antiphase and averaged as phasors (case 17). The bench prints
       the 1 MHz tones' image as the bound of the centre's own
     - tests of the tone measurement with an injected image; row main_mismatch
   * - 8
     - The load quad's LO phase was undefined, which moves the gain by about 0.8 dB.
     - loses margin
     - the load quad is clocked through 50 Ohm from copies of the IP's own phases
     - row gain; a run with the load clocks shifted a quarter period is pending
   * - 9
     - Planted-fault reruns were left out of the CPU budget.
     - blocks CI on 2 cores
     - faults aim at the short benches, and the filter bench prints its timepoints per microsecond
     - filter bench tpoints_per_us; CPU time per bench in the README
   * - 10
     - The gain budget used -2.5 dB at the quad node where the real C_p gives -3.6 dB.
     - loses margin
     - C_p budget as in 1, the Gm's gain set at ss_cold
     - rows gain and blocker at ss_cold
   * - 11
     - The Gm polynomial fitted into the AC-coupled load quad, open at DC, reads 5 dB too high.
     - corrupts the model rows
     - The model bench drives the Gm alone at the LO with six amplitudes up to 0.3 V into its
       translated load (20 pF, 1 kOhm and 40 fF a side) and fits a1 and a3 to the gain against
       amplitude. At tt, 698 MHz it read a1 of 5.18 (14.28 dB), where the gm bench's small-signal
       gain into the same load reads 14.27 dB
     - model bench; row model_agreement; tests of the fit
   * - R1
     - The Gm loads the quad node with about 56 fF, not 10 fF, because 4 mS cannot come with 10 fF
       of gate capacitance. C_p then reaches 96 fF and ff_hot at 698 MHz misses 5 dB.
     - blocks a requirement at corners
     - The case held for the plan's Gm, which added 87 to 95 fF. Cross-coupled capacitors now cancel
       most of the Miller term, and the node reads 38 to 43 fF at tt and ss_cold and 64 fF at ff_hot
     - project row quad_node_cap (cquad bench) at every corner; rows rejection and width
   * - R2
     - The model has no same-corner source for C_BB and C_p, so a 0.85 dB model error can pass
       agreement and overstate IIP3 by 1.35 dB.
     - corrupts the model rows
     - The model bench measures C_BB on the MIM array's extracted netlist, and C_p with the quad
       node's conductance on the quad, Gm and test mux netlists, at each corner and band edge, and
       prints cp_ff and cbb_pf beside its figures. The planted fault returns the Gm's
       cross-coupled capacitors to the same-side output. In one model run at tt, 698 MHz on a
       patched copy, C_p read 197 fF against 43 fF, the model's rejection fell from 5.85 to
       3.80 dB, and project row model_node_cap failed. The CI run of cd6e38c caught it. The model
       agrees with the transistors on rejection within 0.21 dB at every corner and band edge
     - model bench; row model_agreement; fault gm_cross_caps_same_side
   * - R3
     - The replica-mux delay M is missing from the divider window. With M above D a false pulse
       appears at each handover.
     - blocks a requirement
     - The case held: with the divider on ck and ckb the pulsegen bench showed seven pulses a period at
       tt, 698 MHz. The divider is now clocked from the replica-mux outputs, and four clean pulses
       remain
     - pulsegen bench; project row lo_pulses (filter bench) at every corner
   * - R4
     - Two separate squarers move their duty the same way at a corner, so a 52% duty leaves
       both clocks high for 14 ps at 698 MHz.
     - blocks a requirement
     - Still open. Weak cross-coupled inverters did not hold the crossing (-4.5 to +17 ps over
       corners) and were later removed (R7). The pulse end turned out to come partly from the
       other clock, so the crossing still enters each handover (R6)
     - project rows lo_overlap and lo_gap (filter bench) at every corner, lo_overlap_mismatch

Review of the first cut
-----------------------

The first cut was reviewed against the plan's last section. Cases R5 to R11 are the repairs it asked
for, and 12 to 16 are the cases of that review. Figures come from the runs that each note names,
and the signed figures from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R5
     - Width 1.27 MHz at ss_cold at both band edges while ff_hot kept 0.7 dB of rejection margin.
     - blocks the width row
     - The Gm holds its gain at ff_hot (nfets L 0.18, dummy-nfet neutralisation), so the ff_hot
       quad node fell from 72 to 48 fF on the drawn core. C_BB centred at 48 units. On the
       corrected filter bench the codes are 2 at 470 MHz and 3 at 698 MHz, chosen by the width and
       rejection rows together (note "Width at ss_cold against rejection at ff_hot", attempts 2 to
       4). The CI run of cd6e38c reads the width 1.409 MHz at ss_cold, 698 MHz and the rejection
       5.13 dB at ff_hot, 470 MHz
     - rows width and rejection at every corner; project row quad_node_cap
   * - R6
     - Rows lo_overlap and lo_gap unmet, and five filter samples cannot show the rule at 3 sigma.
     - loses margin
     - Not met. The gap at Vth must be wider at ff_hot than at ss_cold while every delay moves the
       other way, and seven handover variants did not narrow the corner spread (note "Handover gap
       moving with the squarer crossing"). Three attempts recorded in that note, the note
       "Adjacent-gate gap moving with the corner" and the note on the LO chain leaves. A short
       LO-chain bench holds the overlap at ff_hot as mean less 3 sigma of 30 samples
     - project rows lo_overlap, lo_gap, lo_overlap_mismatch, all in the pending list
   * - R7
     - The squarer did not toggle from 0.2 V peak at ss_cold, 698 MHz.
     - blocks a requirement
     - lvt input pair and no cross-coupled pair (note "Squarer silent at ss_cold from a 0.2 V LO").
       The divider now runs from ckr and its local complement, so it holds still when the LO stops
       and ck equals ckb
     - project rows squarer_input and squarer_input_pulses (lochain bench, 0.2 V) at every corner
       and both band edges
   * - R8
     - quad.sch gave about 45 Ohm for a switch that reads 96 to 117 Ohm.
     - misleads
     - Corrected, and every figure in the cells' comments checked against a run: the quad's Ron and
       driver edges (testmux and lochain benches), the test gates' resistance (DC runs of the gates),
       the Gm's gain and current (gm bench), the MIM array (mimarray configuration)
     - the comments themselves
   * - R9
     - The LO chain was drawn by a schematic writer, and pulsegen was a 376-transistor sheet.
     - style, CPU
     - Hand-drawn leaves (decoder, delay mux, replica, phase gate, divider, squarer) instanced from
       cells/lochain.spice, 220 transistors in the pulse generator (note "LO chain leaves")
     - pulsegen bench; every LO row
   * - R10
     - CI took 78 minutes against an aim of 30.
     - blocks CI on 2 cores
     - Fewer LO devices (a filter run fell from 25.6 to 16.8 CPU minutes at tt), the filter window
       cut from 2 us to 1 us with tones 1 MHz apart, whose 1 dB points are still exact for one
       pole, the blocker's three cases at 1.04 us each, and device bypass in ngspice. LO skew under
       mismatch from the short lochain bench. The CI run of af0e6e1 took 34.2 minutes and 207 CPU
       minutes, with the drawn core and the 30-sample LO bench included
     - CPU table in the README, from the CI log
   * - R11
     - The gain's dependence on the load quad's clock phase was never recorded.
     - loses margin
     - make load-shift runs the filter at tt, 698 MHz with the load quad a quarter period late
       (note "Load quad clocked a quarter period late")
     - that recorded run
   * - 12
     - Crossed corners close the selectivity window: slow and hot at 1.62 V with MIM high narrows the
       width, fast and cold at 1.98 V with MIM low lowers the rejection.
     - blocks width or rejection at the crossings
     - The locked corners stay. The crossings were run once outside CI (make crossings and two
       filter runs), and a row missed there is listed in the pending list with its figure
     - the crossed-corner runs in the README
   * - 13
     - One more code step to remove the ff_hot overlap opens a wide gap at ss_cold.
     - loses margin
     - The codes are chosen by the width and rejection rows at ss_cold and ff_hot together: code 2
       below 689 MHz and code 3 at 698 MHz (note "Width at ss_cold against rejection at ff_hot",
       attempt 4, and the datasheet's section "Delay code")
     - rows width and rejection
   * - 14
     - Fewer devices alone do not bring CI under 40 minutes.
     - blocks the CI aim
     - Shorter filter window, one-path replicas, and LO skew under mismatch from the lochain bench
       instead of more filter runs
     - CPU table in the README
   * - 15
     - C-only extraction cannot see the strap resistance between switches and capacitors, and a
       missing via among several cuts is invisible to LVS.
     - loses margin unseen
     - Each layout script computes its switch-to-capacitor path resistance from its own geometry and
       the kit's sheet and via resistances and fails over its share: quad 0.91 Ohm (limit 2), MIM
       array 2.66 Ohm at its worst unit (limit 3). The layout fault exchanges two baseband labels,
       which LVS sees
     - the layout scripts' printed path resistance; the quad configuration's planted fault
   * - 16
     - Five filter samples cannot show the no-overlap rule at 3 sigma.
     - can hide a failing rule
     - Project row on the lochain bench: 30 samples at ff_hot, mean less 3 sigma
     - project row lo_overlap_mismatch
   * - 17
     - The filter bench read the width 2.6% wide at ss_cold: 0.5 us of settling is four baseband
       time constants there, and the LO leaks 0.63 mV into the output at exactly the LO
       frequency, which a power average of two runs in quadrature does not cancel.
     - hid a failing row
     - 0.7 us of settling, the centre in antiphase averaged as phasors, the blocker's centre and
       blocker fitted together (note "Filter bench read the width wide"). The CI run of af0e6e1
       then read the width 1.372 MHz at ss_cold, 698 MHz. With the load quad as bare switches
       (note "Departures from the architecture plan") it reads 1.409 MHz
     - tests of the tone measurement with a start-up transient, an LO leak and a blocker at both
       band edges; row width
   * - 18
     - A slip in the sequencer, such as the side taken from the wrong state bit, would connect the
       pads to the wrong node in test mode with nothing to see it.
     - hides a logic fault
     - A self-checking testbench against its own reference model over every state of both sides,
       reset at every state and strobes with test mode off, and a reset test for unknown outputs,
       both in Icarus. The planted fault takes the side from state bit 1: the testbench reported
       2252 failures in a run on a patched copy, and the CI run of cd6e38c caught it
     - rows sequencer_bench and sequencer_reset; fault sequencer_side_bit
   * - 19
     - The kit's MIM model has no plate-to-substrate capacitance. Each side's two 1 pF coupling
       capacitors put about 10 fF each on a Gm gate node, which the quad node sees almost whole,
       so the drawn Gm would read about 71 fF at ss_cold against the 70 fF row.
     - blocks the quad-node row and the rejection row
     - The plates were first carried as estimated loads on the schematic (58.7 to 71.0 fF on the
       cquad bench). C_C was then cut to 0.30 pF, whose plate is 4.0 fF, and the cross capacitors
       grown to W 2.25 and 1.95 um to cancel part of the drawn wiring (notes "Gm coupling-capacitor
       plates at the quad node" and "Gm wiring at the quad node once drawn"). The Gm is drawn by
       ``layout/gm.py`` and every bench simulates its C-only extraction, and C_BB was re-centred
       after the drawn Gm and the new LO drivers (note "Selectivity margin from the switch on-time
       at ss_cold")
     - project rows quad_node_cap and model_node_cap with the drawn Gm; rows rejection and width;
       the Gm's own configuration (row input_cap)
   * - 20
     - The work beyond the specification adds runs and faster gate edges, which raise the filter
       bench's timepoints, and could push CI past 40 minutes.
     - blocks the CI limit
     - No trimmed-code or wake-up rows are in CI yet, and the crossings stay outside CI. The filter
       bench's timepoints per microsecond were measured after the drivers changed: 41,200 to 44,700
       in the CI run of 84ec99a against 41,900 to 42,300 before, so the faster edges cost little.
       The fix is not enough: that CI run took 107 minutes and 719 CPU minutes on a machine that ran
       the earlier tree at about half its earlier speed, and the drawn Gm made each filter run about
       a third dearer. The CI limit is not met (README, section "Results")
     - .ci/run time and the README's CPU table
   * - 24
     - The plan's count of whole-filter microseconds took two mismatch samples where the locked row
       takes five, and credited a coarser step cap with halving the cost, which no run had shown.
       The tree of bec1dd6 needs 68 us of whole filter, about 850 CPU minutes at the slowest rate
       seen with the rest of CI.
     - blocks the CI limit
     - The budget is counted in simulated microseconds and judged at 11.5 CPU minutes a
       microsecond. Every whole-filter bench prints its microseconds (sim_us), and a lever is
       credited only with what its runs showed (note "Sign-off cost")
     - the README's CPU table of a whole .ci/run; the project's pending row signoff_cost
   * - 25
     - The 25 ps step cap, not the truncation control, sets most timepoints, and a coarser cap
       turns the 29 to 53 ps overlap at Vth into a step artefact.
     - can hide a failing row
     - The cap stays at 25 ps. The truncation control moves the figures too: trtol 20 put every
       step on the cap and took 20% fewer iterations, but moved the width by -3.6% and the gap by
       5.3 ps at ss_cold, 698 MHz, so it was not taken. Finer settings (trtol 3 and 1, a 12.5 ps
       cap) showed that the CI's own setting reads the width at ss_cold, 698 MHz about 3% wide and
       the overlap at ff_hot about 9 ps large, every row still met; the finer settings cost about
       twice the timepoints and are not in CI (note "Loose truncation control moved the filter's
       figures")
     - the side-by-side filter runs in that note; pending row step_convergence
   * - 26
     - A least-squares fit over 0.5 us leaks every tone that it does not fit, and a start-up ring
       weighs more in a shorter frame.
     - can hide a failing row
     - Every window holds whole periods of its tones and their mirrors: the filter keeps its 1 MHz
       grid and 1 us window, and a mismatch sample reads the centre and 3 MHz tones alone in one
       3 MHz cycle. The tone reading fails when an empty bin within 9 MHz of the LO holds more than
       0.5% of the centre output (residual_pct); the transistor runs read at most 0.11% in the
       1 us window and 0.14% in the short one
     - tests of the tone measurement: tones with mirrors and a leak, a decaying ring past the
       bound in either run, and a whole-filter record read as a sample
   * - 27
     - Centre tones in antiphase cancel the LO leak only in the mean of the +3 and -3 MHz blocker
       runs, so a blocker reading that averaged the sides would read drops of 1.0 and 0.6 dB as
       0.8 dB.
     - can hide a failing row
     - The blocker bench keeps its own centre-alone run, in the same phase as its blocked runs, so
       the leak is common to both readings of each side, and each side's drop is read on its own.
       The merge of the blocker into the filter's runs, which needed the subtraction, cannot be
       made: signoff judges each locked row on the runs of the bench that its figure names (note
       "Sign-off cost")
     - a test of the blocker reading with a 3% leak and drops of 1.0 and 0.6 dB in both orders
   * - 28
     - A model that follows the gate waveforms multiplies the cost of each call, and the noise sum
       could take 0.4 GB a piece.
     - blocks the CI limit
     - The pieces are converged once per corner and band edge, halving the tolerance until the
       rejection moves by less than 0.01 dB, and stored in the parameter file, so every later call
       uses them as they are. The noise sum takes the same pieces: at the finest point (163 pieces,
       ss_cold, 698 MHz) one whole evaluation of the model took 21 s and 0.97 GB at most, and a
       model bench run 1.2 to 1.7 minutes (note "Model from the switch-gate waveforms")
     - the model bench's piece_* lines in the CI run of cf97d31; tests of the pieces on ramped
       switches against a closed form and against ideal switches
   * - 29
     - At ss, 1.62 V, 105 C, passives high, the width held by only 0.3%, and CI ran no filter there.
     - blocks a requirement
     - C_BB from 58 to 55 units (note "Width at ss_hot_low")
     - row width_ss_hot_low
