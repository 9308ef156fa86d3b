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
