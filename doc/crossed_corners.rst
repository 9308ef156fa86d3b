Crossed corners
===============

The locked corners pair slow devices with a low supply, cold and high passives, and fast devices with
a high supply, heat and low passives. The specification's ranges also allow the crossings, where
the devices and the passives or the temperature move against each other. We ran every block's
short bench once at seven crossings, outside CI, with ``make crossings`` (the configuration
``benches/crossings.toml`` adds these corners to the project's own), and the filter bench at the two
crossings that the review of the first cut named. CI holds the width at ss_hot_low as well, in the
configuration ``signoff/crossing.toml`` (row width_ss_hot_low).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd, V
     - Temperature, C
     - Passives
   * - ss_hot_low
     - ss
     - 1.62
     - 105
     - high
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot_low
     - ff
     - 1.62
     - 105
     - low
   * - ss_cold_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_passives_high
     - ff
     - 1.98
     - 105
     - high
   * - sf_cold
     - sf
     - 1.62
     - -40
     - high
   * - fs_cold
     - fs
     - 1.62
     - -40
     - high

Short benches
-------------

Worst figure of each row over 470 and 698 MHz where the row names a frequency, from ``make crossings``
on the tree of f74b447:

.. list-table::
   :header-rows: 1

   * - Crossing
     - quad node, fF (at most 70)
     - ron error, % (at most 10)
     - Gm margin, deg (at least 60)
     - squarer margin, deg (at least 60)
     - squarer swing from 0.2 V, % (at least 90)
     - pulse faults from 0.2 V
   * - ss_hot_low
     - 71.8
     - 2.43
     - 73.5
     - 89.2
     - 106.8
     - 0
   * - ff_cold_high
     - 118.4
     - 1.06
     - 88.9
     - 94.9
     - 104.5
     - 0
   * - ff_hot_low
     - 71.0
     - 1.94
     - 84.6
     - 95.5
     - 104.6
     - 0
   * - ss_cold_passives_low
     - 76.7
     - 1.89
     - 82.4
     - 88.4
     - 109.6
     - 0
   * - ff_hot_passives_high
     - 38.4
     - 1.31
     - 81.1
     - 96.5
     - 102.9
     - 0
   * - sf_cold
     - 61.8
     - 1.16
     - 75.4
     - 91.0
     - 108.9
     - 0
   * - fs_cold
     - 59.8
     - 1.43
     - 76.7
     - 92.7
     - 108.9
     - 0

Every row but one is met at every crossing. The quad-node capacitance exceeds its 70 fF at four
crossings (ss_hot_low, ff_cold_high, ff_hot_low and ss_cold_passives_low), by most at ff_cold_high (114.2 fF at 470 MHz and 118.4 fF at 698 MHz), where the devices
are fast, the supply high and the Gm's coupling and cross capacitors low. Its cause was not looked
into here. The row is the project's own budget and CI holds it at the locked corners only. The
filter's own rows at ff_cold_high are in the next section. The start-up
bench and the LO overlap under mismatch were not run at the crossings.

Filter at the two named crossings
---------------------------------

Slow and hot at 1.62 V with the MIM high is where the width is narrowest, and fast and cold at
1.98 V with the MIM low is where the review of the first cut put the lowest rejection. The design of
f74b447 (code 2 at both band edges, C_BB of 55 units) was run with ``signoff sim`` of a scratch
configuration that includes ``benches/crossings.toml``, with ``--samples 0``:

.. list-table::
   :header-rows: 1

   * - Crossing, MHz
     - Gain, dB
     - Width, MHz (at least 1.4)
     - 1 dB points, MHz
     - Rejection, dB (at least 5)
     - Gap at Vth, ps
   * - ss_hot_low, 470
     - 10.30
     - 1.480
     - -0.784, +0.697
     - 6.49
     - -56.4 to -46.3
   * - ss_hot_low, 698
     - 9.47
     - 1.523
     - -0.846, +0.677
     - 6.26
     - -48.8 to -39.9

The two runs at ff_cold_high on this tree did not finish: the one at 470 MHz passed its
80 minutes beside other runs, after the first of its two side runs had taken 58 minutes, and the
one at 698 MHz was stopped to free a core for CI. The rejection there is therefore not measured on
55 units. On the tree of d34753b (56 units) it read 5.82 dB at 470 MHz and 5.75 dB at 698 MHz,
above the 5.23 dB of ff_hot, 698 MHz on the same design (CI run of 4b348c9), so ff_hot stayed the
lowest rejection of the window then.

The width holds at ss_hot_low by 5.7% at 470 MHz and 8.8% at 698 MHz. Tones on a 0.5 MHz grid,
read over 2 us of whole periods in two side runs in antiphase (a scratch copy of the filter deck),
read 1.511 and 1.527 MHz there. The note "Width at ss_hot_low" gives the change that brought the
width there from 1.404 MHz.
