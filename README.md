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

The table below is `build/signoff/ketnpathfilter/spec/table.md` of one run of `.ci/run` on commit
f72795a, in a fresh clone with an empty HOME, whose verdict was SIGNOFF OPEN. Every figure is from the
schematic netlists with estimated wire loads, at 470 and 698 MHz where a row names them. Nothing is
drawn or extracted yet, so the row on the extracted core is judged on the schematic. Rows that are not
measured belong to parts not built yet, and they stand in `signoff/pending` with the width row and the
project's two LO timing rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter on transistors with its LO chain running: rejection at 3 MHz offset, typical | at least 5 | 6.7383 | dB | tt flo=698000000.0 | 6.7383 | 6.8164 | met on the schematic |
| whole filter on transistors with its LO chain running: rejection at 3 MHz offset, every corner | at least 5 | 5.7057 | dB | ff_hot flo=698000000.0 | 5.7057 | 7.5304 | met on the schematic |
| rejection at 3 MHz offset over a short fixed-seed mismatch run (LO skew and switch matching), 698 MHz | at least 5 | 6.6739 | dB | tt flo=698000000.0 sample 1 | 6.6739 | 6.7659 | met on the schematic |
| gain from source EMF to Gm output at the LO frequency, test mux off; transistors, every corner | at least 8 | 10.915 | dB | ff_hot flo=698000000.0 | 10.915 | 12.84 | met on the schematic |
| width within 1 dB of centre gain; transistors, every corner | at least 1.4 | 1.273 | MHz | ss_cold flo=470000000.0 | 1.273 | 1.6248 | missed on the schematic |
| rejection at 3 MHz offset, worse side; extracted core, every corner | at least 5 | 5.7057 | dB | ff_hot flo=698000000.0 | 5.7057 | 7.5304 | met on the schematic |
| gain drop under a 0.15 V peak differential blocker 3 MHz off; transistors, every corner | at most 1 | 0.39513 | dB | ss_cold flo=470000000.0 | -0.020615 | 0.39513 | met on the schematic |
| held-on switch resistance through the test mux against direct, worst switch; transistors, every corner | at most 10 | 1.8945 | % | ff_hot | 1.7866 | 1.8945 | met on the schematic |
| held-on switch resistance through the test mux against direct, worst switch; mismatch run | at most 10 | 1.8435 | % | tt sample 6 | 1.7859 | 1.8435 | met on the schematic |
| IIP3 with tones 3 and 5.6 MHz off and IM3 at 400 kHz, peak per tone at the EMF; model | at least 0.32 |  | V |  |  |  | not measured |
| supply current at 1.8 V, 27 C, 698 MHz, load quad excluded; transistors | at most 12 | 2.6959 | mA | tt flo=698000000.0 | 2.6959 | 2.6959 | met on the schematic |
| stretch: rejection at 3 MHz offset, typical | at least 7 | 6.7383 | dB | tt flo=698000000.0 | 6.7383 | 6.8164 | missed on the schematic (stretch) |
| stretch: noise figure over 1 kOhm, an estimate from .noise through the model | at most 6 |  | dB |  |  |  | not measured (stretch) |
| model against the extracted transistors on 3 MHz rejection, parameters from the same corner | at most 1 |  | dB |  |  |  | not measured |
| phase margin of the Gm's self-bias loop | at least 60 | 65.88 | deg | ss_cold | 65.88 | 91.31 | met on the schematic |
| phase margin of the squarer's self-bias loop | at least 60 | 92.43 | deg | ss_cold | 92.43 | 95.11 | met on the schematic |
| time from the supply reaching 90% until the Gm output common mode is within 2% of its final value | at most 1000 | 352.8 | ns | ss_cold | 228.2 | 352.8 | met on the schematic |
| time from the supply reaching 90% until both squarer outputs swing rail to rail within 10% | at most 1000 | 10.03 | ns | ss_cold | 0.716 | 10.03 | met on the schematic |
| self-checking bench of the sequencer against its reference model | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| quad-node capacitance per side with every switch off: switches, Gm, test gates, bias and wiring | at most 70 | 64.614 | fF | ff_hot flo=698000000.0 | 37.834 | 64.614 | met on the schematic |
| smallest gap between adjacent switch gates at Vth, whole filter; negative is an overlap | at least 0 | -6.5181 | ps | ff_hot flo=698000000.0 | -6.5181 | 4.9847 | missed on the schematic |
| largest gap between adjacent switch gates at Vth, whole filter | at most 10 | 18.045 | ps | tt flo=470000000.0 | 5.9468 | 18.045 | missed on the schematic |
| slivers and missing pulses on the switch gates over the filter window | at most 0 | 0 |  | tt flo=470000000.0 | 0 | 0 | met on the schematic |

At typical the filter has 12.5 to 12.8 dB of gain and 6.7 to 6.8 dB of rejection at 3 MHz, with the
1 dB band from -0.74 to +0.70 MHz at 698 MHz. The width misses 1.4 MHz at ss_cold, where the MIM
capacitance is 12% high, and the note on the width window gives the analysis and the next attempts.

CPU time in that run, one thread a simulation with eight at a time on 8 cores:

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| filter | 11 | 25 to 33 | 326 |
| blocker | 6 | 23 to 28 | 149 |
| startup | 3 | 3.1 to 4.4 | 12 |
| testmux | 13 | 0.1 to 0.2 | 2.2 |
| stability | 3 | under 0.1 | 0.1 |
| cquad | 6 | under 0.1 | 0.1 |

The whole `.ci/run` took 78 minutes, well over the 30 minutes it aims at. The filter bench records
about 43,000 timepoints per microsecond, and the pulse generator's 376 transistors are most of the
circuit, so a smaller delay mux is the first place to recover time.

## Blocks

| Cell | What it is |
|---|---|
| squarer | two AC-coupled self-biased inverters with an lvt input pair and two buffers, from the 2xLO sine, giving ck and ckb |
| replica | the undelayed path of the delay mux, one a clock, giving ckr and ckbr |
| divider | static master-slave divide-by-two of transmission-gate latches, clocked from ckr and its local complement |
| decoder | dly0..dly2 to six one-hot path selects, codes 6 and 7 read as 5, every select low in test mode |
| delaymux | six graded paths onto one node, about 8 ps a step at tt, one for each clock |
| phasegate | pk = NAND2(NAND3(delayed clock inverted, replica clock, divider output), NAND2(holdk, tm)), four of them |
| quad | eight 10 um nfet switches with the four final LO drivers, drawn |
| mimarray | four baseband capacitors of 48 cap_mim_m3_1 units each, common centroid with a dummy ring, drawn |
| gm | AC-coupled inverter Gm with split nfet and pfet gates, neutralised by MIM and dummy-nfet cross capacitors, with the quad-node bias resistors |
| testmux | twelve nfet force and sense gates from the pads to the quad and baseband nodes, drawn |
| sequencer | SystemVerilog, one state per tester strobe, holds one phase on in test mode |

The leaves are xschem schematics in `cells/`, drawn by hand with a size reason beside each device.
`cells/lochain.spice` and `cells/ketnpathfilter.spice` connect them. The quad, the MIM array and the
test mux are drawn by the scripts in `layout/` and every bench simulates their C-only extraction. The
nets to the blocks that are not drawn keep estimated wire loads. The pulse-width code, 3 at both band
edges for every corner, is in `benches/lo_codes.spice`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| lo2p, lo2n | in | 2xLO sine, 940 to 1396 MHz, AC-coupled inside |
| rfp, rfn | in | quad node at 0 V, driven AC-coupled from the LNA |
| outp, outn | out | Gm output near vdd/2, inverted against rfp and rfn |
| dly0..dly2 | in | pulse-width code |
| tm, hold0..hold3, rsel0, rsel1, bsel0..bsel3 | in | test mode, from the sequencer |
| fa, sa, fb, sb | analog | force and sense pads of the test mux |

## Drawn core

| Block | Size, um | Figure in its own configuration | Switch-to-capacitor path |
|---|---|---|---|
| quad | 13.0 x 37.7 | switch on-resistance 76 to 98 Ohm, worst ff_hot (at most 130) | 0.91 Ohm worst, computed by `layout/quad.py` |
| mimarray | 544 x 557 | spread of the four C_BB 0.15 to 0.19%, worst ff_hot (at most 1); 90.8 pF each at tt | 2.66 Ohm to the worst unit, computed by `layout/mimarray.py` |
| testmux | 21.3 x 4.8 | capacitance at the quad node 2.36 to 2.55 fF, worst ss_cold (at most 4) | |

![quad](layout/quad.png) ![test mux](layout/testmux.png)

![MIM array](layout/mimarray.png)

Each block has its own configuration of kind analog (`signoff/quad.toml`, `signoff/mimarray.toml`,
`signoff/testmux.toml`) with DRC, LVS, extraction and one row on the block alone. The figures in the
table are from `signoff run` of each configuration on the tree of the CI run below, each ending in
SIGNOFF PASS. Capacitance is
extracted, resistance is not, so each layout script computes the strap resistance of every
switch-to-capacitor path from its own geometry and fails past its share of a 5 Ohm budget. Magic's
extraction writes no nrd and nrs, so the extracted switches read about 14 Ohm below the schematic.
The planted faults are a test-mux sense gate wired to the force line in the SPICE above the leaves
(caught by row ron) and two baseband labels exchanged in the quad layout (caught by LVS).

## Use

The project needs `signoff`, the sign-off command installed on every machine of this project, as
well as ngspice, xschem, Icarus Verilog and the SKY130 PDK under `PDK_ROOT`. `.ci/run` installs what
is missing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make` | builds the netlists and layouts and runs the filter bench at typical, 470 and 698 MHz |
| `make test` | the test suite, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings` | each block's short bench at the crossed corners, recorded once and not in CI |
| `make load-shift` | the filter at tt, 698 MHz with the load quad clocked a quarter period late, recorded once |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics and the hand-written SPICE above them |
| `layout/` | the scripts that draw the quad, MIM array and test mux, and their pictures |
| `benches/` | ngspice decks and their measurement scripts |
| `rtl/` | the sequencer |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |
| `tests/` | pytest tests of the measurement and layout scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
