Crossed corners
===============

The locked corners pair slow devices with a low supply, cold and high passives, and fast devices with
a high supply, heat and low passives. The specification's ranges also allow the crossings, where
the devices and the passives or the temperature move against each other. We ran every block's
short bench once at seven crossings, outside CI, with ``make crossings`` (the configuration
``benches/crossings.toml`` adds these corners to the project's own), and the filter bench at the two
crossings that the review of the first cut named.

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

Worst figure of each row over 470 and 698 MHz where the row names a frequency. Every row is met at
every crossing.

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
     - 55.4
     - 2.41
     - 66.0
     - 89.2
     - 106.8
     - 0
   * - ff_cold_high
     - 36.8
     - 1.06
     - 80.2
     - 94.9
     - 104.5
     - 0
   * - ff_hot_low
     - 58.6
     - 1.94
     - 75.6
     - 95.5
     - 104.6
     - 0
   * - ss_cold_passives_low
     - 63.2
     - 1.89
     - 69.7
     - 88.4
     - 109.6
     - 0
   * - ff_hot_passives_high
     - 27.2
     - 1.31
     - 76.9
     - 96.5
     - 102.9
     - 0
   * - sf_cold
     - 44.8
     - 1.16
     - 68.9
     - 91.0
     - 109.0
     - 0
   * - fs_cold
     - 47.0
     - 1.43
     - 69.1
     - 92.7
     - 108.9
     - 0

The start-up bench and the LO overlap under mismatch were not run at the crossings. The LO
handover gap is not held at the locked corners either (pending list), and it was not judged here.

Filter at the two named crossings
---------------------------------

Slow and hot at 1.62 V with the MIM high is where the width is narrowest by the review's count, and
fast and cold at 1.98 V with the MIM low is where the rejection is lowest.

With the earlier drivers and phase gate, C_BB of 48 units and code 3, one run each on the extracted
core read 1.411 MHz at ss_hot_low, 470 MHz and 5.52 dB at ff_cold_high, 698 MHz. Those runs predate
the settling fix of the filter bench and code 2 at 470 MHz. A later run of 38641a8 read 1.360 MHz
at ss_hot_low, 698 MHz, under the 1.4 MHz row.

The design of 84ec99a (stronger drivers and phase gate, code 2 at both band edges, C_BB of 56
units, the Gm drawn) was run at both crossings and both band edges with ``signoff sim`` of a scratch
configuration that includes ``benches/crossings.toml`` and sets patience = 4, with
``--corner ss_hot_low,ff_cold_high --at flo=470e6,698e6 --samples 0``:

.. list-table::
   :header-rows: 1

   * - Crossing, MHz
     - Gain, dB
     - Width, MHz (at least 1.4)
     - Rejection, dB (at least 5)
     - Gap at Vth, ps
   * - ss_hot_low, 470
     - 10.27
     - 1.450
     - 6.58
     - -56.6 to -46.3
   * - ss_hot_low, 698
     - 9.47
     - 1.489
     - 6.37
     - -48.8 to -39.4

The width at ss_hot_low now holds at both band edges, 3.5% over the row at 470 MHz and 6.4% at
698 MHz, so the miss of 38641a8 is gone. The project's 5% width target is not reached at
ss_hot_low, 470 MHz.

The two runs at ff_cold_high of 84ec99a had not finished when that session ended. Both
crossings were run again on the tree of d34753b, whose filter window starts at 0.6 us, with
``signoff sim benches/crossings.toml filter --corner ff_cold_high,ss_hot_low --at
flo=470e6,698e6 --samples 0``:

.. list-table::
   :header-rows: 1

   * - Crossing, MHz
     - Gain, dB
     - Width, MHz (at least 1.4)
     - Rejection, dB (at least 5)
     - Gap at Vth, ps
   * - ss_hot_low, 470
     - 10.27
     - 1.451
     - 6.59
     - -56.6 to -46.3
   * - ss_hot_low, 698
     - 9.47
     - 1.490
     - 6.38
     - -48.8 to -39.6
   * - ff_cold_high, 470
     - 13.17
     - 1.716
     - 5.82
     - -30.4 to -11.0
   * - ff_cold_high, 698
     - 12.84
     - 1.756
     - 5.75
     - -28.4 to -7.9

Every row holds at both crossings. ff_cold_high is not the lowest rejection of the window, which
stays at ff_hot, 698 MHz (5.23 dB in the CI run of 4b348c9): the cold devices and the high supply
give the quad node less capacitance and the gates less overlap there. These runs were made at the
CI's step settings, which read the width at ss_cold, 698 MHz about 3% wide (note "Loose truncation
control moved the filter's figures"). If the same error holds at ss_hot_low, 470 MHz, which was not
run with the finer settings, its width is near 1.41 MHz. The short
benches were not run at the crossings for this design.
