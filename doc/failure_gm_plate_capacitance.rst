Gm coupling-capacitor plates at the quad node
=============================================

What was seen
-------------

The kit's cap_mim_m3_1 model has no plate-to-substrate capacitance, so the schematic did not see
the metal3 bottom plate of each C_C, which sits on a Gm gate node. We carried the plates as
estimated capacitors on gp, hp, gn and hn, 10 fF each for the 1 pF C_C (met3 22.6 um square,
12.37 aF/um2 and 40.99 aF/um in Magic's sky130A tech). The gm block bench then read 19.7 to
20.0 fF more input capacitance at every corner, and the cquad bench read 58.7 to 71.0 fF, over the
70 fF row at ss_cold, 698 MHz.

Cause
-----

The quad node sees each gate node through C_C, and at 1 pF the gate node is so small against it
that almost the whole plate load reaches the quad node. Two plates a side gave 20 fF.

The cross capacitors can cancel it, but each femtofarad they cancel carries the opposite output with
its phase lag (157 to 170 degrees rather than 180), and so adds negative input conductance. With
the 1 pF C_C kept and the cross capacitors grown to W 2.3 and 2.1 um, the input capacitance came
back to within 2.4 fF of its old value, while the input conductance at ss_cold, 698 MHz went from
-87.8 to -133.8 uS. A negative conductance at the quad node narrows the band, and ss_cold, 698 MHz
is where the width row binds.

Fix
---

We cut the plate at its source. C_C is now W 12 um (0.30 pF), whose plate is 3.9 fF. The gain and
input capacitance do not depend on C_C at these sizes: without plates, C_C at W 16 um gave the
same gain and capacitance within 0.04 dB and 0.2 fF as the 1 pF cell. The rest is cancelled by
cross capacitors 0.15 um (nfet gate, CXNP and CXNN, 10.6 fF) and 0.1 um (pfet gate, CXPP and CXPN,
8.4 fF) larger than before. The phase margin of the self-bias loop rises, because the pole of R_F
and C_C moves up, and the start-up gets faster.

Runs
----

The gm block bench, ``signoff sim signoff/ketnpathfilter.toml gm --corner tt,ss_cold,ff_hot
--at flo=470e6,698e6 -j 3 --samples 0 --out build/gmrun``, before the plates, with the plates on
the 1 pF cell, and with the fix (plates of 3.9 fF):

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Gain, dB
     - Cin, fF
     - Gin, uS
   * - tt, 470
     - 14.49 / 14.40 / 14.61
     - -5.0 / 15.0 / -6.3
     - 7.8 / 8.0 / -1.2
   * - tt, 698
     - 14.27 / 14.18 / 14.31
     - -0.2 / 19.6 / -0.1
     - -58.7 / -57.2 / -76.3
   * - ss_cold, 470
     - 13.21 / 13.13 / 13.26
     - -0.4 / 19.5 / -0.8
     - -12.0 / -11.4 / -22.2
   * - ss_cold, 698
     - 12.91 / 12.83 / 12.86
     - 6.1 / 25.9 / 7.3
     - -87.8 / -85.9 / -105.8
   * - ff_hot, 470
     - 14.44 / 14.35 / 14.46
     - 2.4 / 22.1 / 2.3
     - 29.9 / 29.8 / 24.0
   * - ff_hot, 698
     - 14.29 / 14.20 / 14.26
     - 5.3 / 24.9 / 5.9
     - -20.4 / -19.4 / -31.8

The cquad bench, same form with bench cquad (``--out build/cquadrun``), on the drawn quad, MIM array
and test mux:

.. list-table::
   :header-rows: 1

   * - Corner, MHz
     - Before, fF
     - Plates on 1 pF, fF
     - Fix, fF
   * - tt, 470
     - 38.7
     - 58.7
     - 37.5
   * - tt, 698
     - 43.4
     - 63.3
     - 43.5
   * - ss_cold, 470
     - 44.8
     - 64.7
     - 44.4
   * - ss_cold, 698
     - 51.3
     - 71.0
     - 52.5
   * - ff_hot, 470
     - 48.0
     - 67.8
     - 48.0
   * - ff_hot, 698
     - 50.9
     - 70.6
     - 51.5

The stability bench (``signoff sim signoff/ketnpathfilter.toml stability --corner
tt,ss_cold,ff_hot --samples 0``) reads 81.8, 75.1 and 87.3 deg against 72.1, 65.5 and 78.2 deg
before, and the startup bench at tt (``--out build/startrun``) reads 88.7 ns against 258.4 ns in the CI run of
cd6e38c.

The input conductance at ss_cold, 698 MHz is still 18 uS more negative than before. By the plan's
pole formula that narrows the band there by about 0.7% before C_BB is re-centred; the filter bench
was not run on this cell.
