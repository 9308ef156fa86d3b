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
fast and cold at 1.98 V with the MIM low is where the rejection is lowest. One filter run each, on
the extracted core with code 3:

.. list-table::
   :header-rows: 1

   * - Crossing, MHz
     - Gain, dB
     - Width, MHz (at least 1.4)
     - Rejection, dB (at least 5)
   * - ss_hot_low, 470
     - 11.54
     - 1.411
     - 6.76
   * - ff_cold_high, 698
     - 13.48
     - 1.810
     - 5.52

Both rows hold at both named crossings, with 0.8% of width and 0.52 dB of rejection to spare. The
ss_hot_low run used ``signoff sim benches/crossings.toml filter --corner ss_hot_low --at flo=470e6
--samples 0``. The ff_cold_high run needed 61,000 timepoints a microsecond against about 40,000 at
the locked corners and did not finish within the filter bench's 40 minutes, so it was run again
from a copy of the bench entry with a 120-minute limit, where it took 63 CPU minutes. Its gap
between adjacent gates at Vth ran from -10 to +13 ps, and the LO timing rows are not judged at the
crossings.

Nothing failed at the crossings, so the pending list has no crossing rows.
