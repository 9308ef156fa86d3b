Load quad clocked a quarter period late
=======================================

The bench loads the Gm with a second quad, the down-conversion mixer of the receiver, clocked through
50 Ohm by copies of the IP's own four phases. Review finding 8 asked how much the gain moves when
the mixer's LO is a quarter period away from the IP's, because the quad node carries an image at
3 f_LO less the offset that the load quad folds back with a sign set by their relative phase.

``make load-shift`` runs the filter bench at tt, 698 MHz in a copy of the project whose fixture
feeds load phase k from the IP's phase k-1, so the load quad switches a quarter LO period late.
Both runs below are ``signoff sim signoff/ketnpathfilter.toml filter --corner tt --at flo=698e6
--samples 0`` on the same netlists (the extracted core with 48 units a capacitor, code 3):

.. list-table::
   :header-rows: 1

   * - Load quad clocks
     - Gain, dB
     - Width, MHz
     - Rejection, dB
   * - the IP's own phases
     - 12.45
     - 1.632
     - 6.15
   * - a quarter period late
     - 12.53
     - 1.576
     - 6.23

A quarter period moves the gain by +0.08 dB, the width by -3.4% and the rejection by +0.08 dB. The
bench keeps the load quad in step with the IP's phases, as the receiver does, and the rows are
judged there. At tt the gain row has 4.5 dB of margin, so the load's phase is not a risk to it.
The width change is of the order of its margin at ss_cold, so a receiver that shifts its mixer's LO
against the filter's should check the width at its own phase.
