# ketnpathfilter

ketnpathfilter is a differential 470 to 698 MHz N-path band-pass filter on SKY130, with its LO chain
and a test mode, for the sub-GHz receiver of a metering chip. It sits between the LNA and the
down-conversion mixer and rejects a strong TV carrier 3 MHz away while keeping a 1.4 MHz OFDM
sub-channel flat. A 25% quadrature passive mixer of eight nfet switches and four baseband MIM
capacitors appears at the LO as a high-Q tank. An AC-coupled inverter Gm buffers the tank node. The
LO chain turns a 2xLO sine into four non-overlapping 25% phases whose width is set by a pin code, and
a test mux lets a tester measure each switch by force and sense while a small sequencer holds one
phase on.

```
 lo2p,lo2n ──► squarer ──ck,ckb──► divider ──i,q──► pulsegen ──p0..p3──► quad (8 switches + LO drivers)
 (2xLO sine)                                          ▲ dly0..2, tm, hold0..3      │ bb0..bb3
                                                      │                            ▼
                                                  sequencer                  mimarray (4 x C_BB)
 rfp,rfn ══ quad node (0 V) ══ C_C ══► gm ══► outp,outn (to the mixer quad)
                ║
            testmux ◄── rsel0..1, bsel0..3 ──► fa, sa, fb, sb pads
```

## Results

RESULTS

## Blocks

| Cell | What it is |
|---|---|
| squarer | two AC-coupled self-biased inverters with buffers, from the 2xLO sine, giving ck and ckb |
| divider | static master-slave divide-by-two of transmission-gate latches, clocked from the replica-mux outputs |
| pulsegen | NAND-based 25% generator; a six-step delay mux set by dly0..dly2 sets the pulse width |
| quad | eight 10 um nfet switches with the four final LO drivers |
| mimarray | four baseband capacitors of cap_mim_m3_1 units |
| gm | AC-coupled inverter Gm with split nfet and pfet gates, Miller cancellation and the quad-node bias resistors |
| testmux | twelve nfet force and sense gates from the pads to the quad and baseband nodes |
| sequencer | SystemVerilog, one state per tester strobe, holds one phase on in test mode |

The leaves are xschem schematics in `cells/`. The squarer, divider and pulse generator are drawn by the
scripts in `cells/generate/`, and the committed schematics must equal what the scripts write.
`cells/lochain.spice` and `cells/ketnpathfilter.spice` connect the leaves, with estimated wire loads.
The pulse-width codes, one per band edge for every corner, are in `benches/lo_codes.spice`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| lo2p, lo2n | in | 2xLO sine, 940 to 1396 MHz, AC-coupled inside |
| rfp, rfn | in | quad node at 0 V, driven AC-coupled from the LNA |
| outp, outn | out | Gm output near vdd/2, inverted against rfp and rfn |
| dly0..dly2 | in | pulse-width code |
| tm, hold0..hold3, rsel0, rsel1, bsel0..bsel3 | in | test mode, from the sequencer |
| fa, sa, fb, sb | analog | force and sense pads of the test mux |

## Use

The project needs `signoff`, the sign-off command installed on every machine of this project, as
well as ngspice, xschem, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. `.ci/run` installs what
is missing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make` | builds the netlists and runs the filter bench at typical, 470 and 698 MHz |
| `make test` | the test suite, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and the hand-written SPICE above them |
| `benches/` | ngspice decks and their measurement scripts |
| `rtl/` | the sequencer |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |
| `tests/` | pytest tests of the measurement scripts, with their inputs in `tests/cases/` |
