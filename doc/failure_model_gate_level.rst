Model switch edges at Vth
=========================

The model first took each switch's on-time from the LO chain run at the gates' Vth crossings. One
run of ``signoff sim signoff/ketnpathfilter.toml agreement model --corner ff_hot,ss_cold --at
flo=470e6 --samples 0`` on the tree before the fix then read the rejection at ff_hot, 470 MHz as
4.36 dB from the model against 5.22 dB on the transistors, an error of 0.86 dB against the row's
1 dB. At ss_cold it was 0.18 dB.

The cause is the overlap at ff_hot. The gates of adjacent phases are both above Vth for up to 35 ps
there, and an ideal switch closed from the Vth crossing shares charge between two baseband
capacitors for all of that time. A real switch only starts to conduct at Vth, and its conductance
grows about linearly with the overdrive, so most of the overlap passes through a high resistance.

The model now takes each edge where the gate is half way from Vth to vdd, where an ideal switch
carries the same charge as the ramping one. Recomputed from the same run's LO chain waveforms, the
model read 5.37 dB at ff_hot and 6.94 dB at ss_cold against 5.22 and 6.97 dB on the transistors.
The CI run of cd6e38c reads the model within 0.21 dB of the transistors at every corner and band
edge (row model_agreement).
