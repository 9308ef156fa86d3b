Filter bench read the width wide
================================

The CI run of b50b26c gave the width 1.421 MHz at ss_cold, 698 MHz, just over 1.4 MHz. The filter
bench read it from a 1 us window after 0.5 us of settling. Moving the window start in that run's own
waveforms (tones.py on the saved filter_1 and filter_-1, nothing simulated again) showed that the
figure was still moving:

.. list-table::
   :header-rows: 1

   * - Window start, us
     - Width, MHz
   * - 0.3
     - 1.574
   * - 0.4
     - 1.468
   * - 0.5
     - 1.421

Each 0.1 us took 44% off what was left, which is a time constant of 0.12 us, the baseband pole of
the narrowest corner. Extrapolated, the settled width was about 1.38 MHz. The centre gain reads low
while the tones start up, and the width moves about 2.4 times as much as the centre gain, because
the 1 dB point sits where 1/abs(H)^2 is still flat.

The centre tone had a second error. The two runs put the centre at 0 and 90 degrees and averaged
their powers, which cancels the centre's own image. Their two centre gains differed by up to 3%
(tt, 698 MHz: 4.254 and 4.131). A copy of the filter deck at tt, 698 MHz with the tones set to zero
and run for 0.6 us read 0.63 mV at exactly the LO frequency on the output, 1.5% of the centre
tone's output. This is the LO leaking through the two quads, mostly from the small differences
between the four phases. It does not follow the signal, so a power average of two runs in
quadrature keeps up to 2.1% of it in the centre gain, and its sign depends on the state that the
divider starts in.

Fix
---

- The filter bench settles for 0.7 us. On the corrected bench at ss_cold, 698 MHz, windows starting
  at 0.6, 0.7 and 0.8 us read 1.3745, 1.3717 and 1.3714 MHz.
- The centre tone is in antiphase between the two runs, and its two gains are averaged as phasors,
  which cancels the leak exactly. The centre's own image is then not cancelled. The bench prints the
  larger image of the two 1 MHz tones as image_pct, which bounds it: 0.28% at ss_cold, 698 MHz.
- The blocker bench settles for 0.7 us too, because the blocker's own start-up rings at the centre
  several times larger than the wanted tone. Its window is one cycle of the 3 MHz offset (1/3 us),
  and the centre and the blocker are fitted together by least squares, since the window does not
  hold whole LO periods.

Result
------

One run of ``signoff sim signoff/ketnpathfilter.toml filter --corner ss_cold --at flo=698e6
--samples 0`` on the corrected bench read the width 1.371 MHz, gain 11.69 dB and rejection
6.97 dB. At ff_hot, 698 MHz the rejection read 5.26 dB and the width 1.839 MHz. The width row is
therefore not met at ss_cold. It had three recorded attempts (note "Width at ss_cold against
rejection at ff_hot"), and it stands in the pending list with its figure until the whole
specification is built, when C_BB can be centred again on the corrected bench.

The same ss_cold run of the blocker bench read a gain drop of 0.136 dB.

These runs and the CI run of af0e6e1 used the extracted quad as the load quad. It was later
replaced by eight bare switches (note "Departures from the architecture plan", section "Load quad").
With that load, runs at ss_cold read the width 1.408 MHz at 470 MHz and 1.409 MHz at 698 MHz, so
the width row is met again, by 0.5%.
