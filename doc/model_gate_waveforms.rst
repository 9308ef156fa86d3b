Model from the switch-gate waveforms
====================================

The model is the tool we choose C_BB and the delay code with, so it has to see what the gates do.
Each switch now conducts as its own gate lets it. The model bench takes each gate's waveform from
the LO chain run at the corner, averaged in phase with the LO over the whole periods of its last
eight, and each switch's conductance against its gate voltage from a DC sweep of the extracted quad
(``benches/quad_conductance.sp``: the gate forced from 0 V to vdd in 5 mV steps, 10 mV across the
switch, every baseband node at 0 V). Along the waveform the conductance of all eight switches is
sampled at 2048 points a period and cut into pieces. A piece ends where any switch has moved by more
than a tolerance times the largest conductance, so the pieces are short along the edges and one
piece covers a settled gate. Each piece holds every switch at its mean over the piece, and the
network is solved exactly over each piece as before.

The tolerance starts at 0.2 and halves until the rejection moves by less than 0.01 dB, and the
pieces of the last step go into ``params.json``, so the IIP3, the noise sum and ``make band`` use
them as they are. The noise sum takes the same pieces. Full drive now reads 76 Ohm at tt and
ss_cold and 98 Ohm at ff_hot from the sweep, and the gates are on for 25.2 to 25.5% of the period at
the half-way level. There is no separate Ron or duty any more: the pieces carry both, and the
overlap at Vth shows up as two switches partly on at once. The ideal form (gates and Ron) still
reads, for trying a lever by hand in a parameter file.

Convergence
-----------

From the model bench in the CI run of cf97d31 (``piece_*`` lines of each run's output). Every point
converged at a tolerance of 0.05, except ss_cold, 698 MHz at 0.025:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Pieces at 0.2, 0.1, 0.05
     - Rejection at 0.2, 0.1, 0.05, dB
   * - tt, 470
     - 25, 46, 86
     - 6.382, 6.401, 6.408
   * - tt, 698
     - 25, 45, 78
     - 6.088, 6.117, 6.127
   * - ss_cold, 470
     - 26, 51, 91
     - 6.679, 6.705, 6.711
   * - ss_cold, 698
     - 25, 47, 85, then 163 at 0.025
     - 6.597, 6.631, 6.642, then 6.645
   * - ff_hot, 470
     - 28, 50, 97
     - 5.512, 5.525, 5.531
   * - ff_hot, 698
     - 27, 49, 85
     - 5.334, 5.355, 5.363

A model bench run took 1.2 to 1.7 minutes in that run, against 0.8 to 1.2 before.

Agreement
---------

The same CI run, model bench against the filter bench (width and rejection on transistors):

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Rejection, model
     - Rejection, transistors
     - Difference, dB
     - Width, model
     - Width, transistors
     - Difference
   * - tt, 470
     - 6.408
     - 6.617
     - -0.21
     - 1.553
     - 1.484
     - +4.7%
   * - tt, 698
     - 6.127
     - 5.872
     - +0.26
     - 1.603
     - 1.704
     - -5.9%
   * - ss_cold, 470
     - 6.711
     - 6.791
     - -0.08
     - 1.465
     - 1.488
     - -1.5%
   * - ss_cold, 698
     - 6.645
     - 6.743
     - -0.10
     - 1.463
     - 1.485
     - -1.5%
   * - ff_hot, 470
     - 5.531
     - 5.608
     - -0.08
     - 1.750
     - 1.730
     - +1.2%
   * - ff_hot, 698
     - 5.363
     - 5.412
     - -0.05
     - 1.779
     - 1.768
     - +0.6%

The rejection is within 0.26 dB everywhere (the agreement bench's own transient reads errors of
0.05 to 0.26 dB, row model_agreement). The model with ideal switches at the half-way crossings was
0.19 to 0.84 dB off in the CI run of 398de3a, and read the width 2 to 14% narrow.

The width is within 2% at ss_cold and ff_hot and misses at tt, 4.7% wide at 470 MHz and 5.9%
narrow at 698 MHz. The transistors' tt widths are not a step artefact: the filter at tt with trtol 3
(a copy of the tree of 398de3a, C_BB at 56 units) read 1.517 and 1.765 MHz against 1.535 and
1.765 MHz with the CI's setting. On the transistors the tt width grows by 15% from 470 to 698 MHz,
while ss_cold stays flat and ff_hot grows by 2%. The model's tt sits between the other two corners,
as its parameters do (C_BB 107.8 pF against 120.7 at ss_cold and 95.6 at ff_hot, quad-node
conductance and capacitance between theirs), so the cause is something at tt that no block
simulation of the model carries. It is not found yet. The lever that moves the model most there is
the quad node's conductance, which the cquad bench reads as -59 uS at 470 MHz and -156 uS at
698 MHz at tt (the Gm's neutralisation overshoots). With it set to 0 in the parameter file of each
tt run (``python3 -m model``), the model reads 1.694 MHz, 5.77 dB and 10.91 dB of gain at 698 MHz,
close to the transistors' 1.704 MHz, 5.87 dB and 10.81 dB, but 1.587 MHz at 470 MHz, further from
1.484 MHz. So a wrong conductance alone does not explain both band edges. This is one recorded attempt, and the width
target stays in ``signoff/pending`` as model_width_agreement.

C_BB from the model
-------------------

With these pieces, one MIM unit more or less on each baseband capacitor moved the model's width by
1.7% and its rejection by 0.1 dB at every point, and the model put the balance between the width at
ss_cold and the rejection at ff_hot near 58 units (runs on the six points of the tree of 398de3a).
C_BB went from 56 to 58 units. The CI run of cf97d31 confirmed it on the transistors: the
narrowest width is 1.484 MHz (+6.0%, tt, 470 MHz) and the lowest rejection 5.41 dB (+0.41 dB,
ff_hot, 698 MHz), which meets both of the project's margin targets at every point (note
"Selectivity margin from the switch on-time at ss_cold").
