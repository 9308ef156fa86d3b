# ketnpathfilter

ketnpathfilter is a differential 470 to 698 MHz N-path band-pass filter on SKY130, with its LO chain
and a test mode, for the sub-GHz receiver of a metering chip. It sits between the LNA and the
down-conversion mixer and rejects a strong TV carrier 3 MHz away while keeping a 1.4 MHz OFDM
sub-channel flat. A 25% quadrature passive mixer of eight nfet switches and four baseband MIM
capacitors appears at the LO as a high-Q tank. An AC-coupled inverter Gm buffers the tank node. The
LO chain turns a 2xLO sine into four 25% phases whose width is set by a pin code, and
a test mux lets a tester measure each switch by force and sense while a small sequencer holds one
phase on.

```
 lo2p,lo2n ──► squarer ──ck,ckb──┬─► replicas ──ckr──► divider ──i,q──┐
 (2xLO sine)                     └─► delay muxes ──ckdn,ckbdn──────────┴─► phase gates ──p0..p3──► quad
                                       ▲ decoder ◄── dly0..2                ▲ tm, hold0..3     │ bb0..bb3
                                                                            │                  ▼
                                                                        sequencer        mimarray (4 x C_BB)
 rfp,rfn ══ quad node (0 V) ══ C_C ══► gm ══► outp,outn (to the mixer quad)
                ║
            testmux ◄── rsel0..1, bsel0..3 ──► fa, sa, fb, sb pads
```

## Results

The table below is `build/signoff/ketnpathfilter/spec/table.md` of one run of `.ci/run` on commit
af0e6e1, in a fresh clone with an empty HOME, whose verdict was SIGNOFF OPEN, with SIGNOFF PASS for
the quad, MIM array and test mux in their own configurations. Every bench simulates the quad, the MIM
array and the test mux from their C-only extraction, and the LO chain and the Gm from their schematic
netlists, which is why signoff calls each figure "on the schematic". Rows that are not measured
belong to parts not built yet. They stand in `signoff/pending` with the width row and the project's
three LO timing rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter on transistors with its LO chain running: rejection at 3 MHz offset, typical | at least 5 | 6.2228 | dB | tt flo=698000000.0 | 6.2228 | 6.2456 | met on the schematic |
| whole filter on transistors with its LO chain running: rejection at 3 MHz offset, every corner | at least 5 | 5.2607 | dB | ff_hot flo=470000000.0 | 5.2607 | 7.0004 | met on the schematic |
| rejection at 3 MHz offset over a short fixed-seed mismatch run (LO skew and switch matching), 698 MHz | at least 5 | 6.0002 | dB | tt flo=698000000.0 sample 4 | 6.0002 | 6.2338 | met on the schematic |
| gain from source EMF to Gm output at the LO frequency, test mux off; transistors, every corner | at least 8 | 11.683 | dB | ss_cold flo=698000000.0 | 11.683 | 12.817 | met on the schematic |
| width within 1 dB of centre gain; transistors, every corner | at least 1.4 | 1.3717 | MHz | ss_cold flo=698000000.0 | 1.3717 | 1.855 | missed on the schematic |
| rejection at 3 MHz offset, worse side; extracted core, every corner | at least 5 | 5.2607 | dB | ff_hot flo=470000000.0 | 5.2607 | 7.0004 | met on the schematic |
| gain drop under a 0.15 V peak differential blocker 3 MHz off; transistors, every corner | at most 1 | 0.13574 | dB | ss_cold flo=698000000.0 | 0.06205 | 0.13574 | met on the schematic |
| held-on switch resistance through the test mux against direct, worst switch; transistors, every corner | at most 10 | 1.5966 | % | ff_hot | 1.5026 | 1.5966 | met on the schematic |
| held-on switch resistance through the test mux against direct, worst switch; mismatch run | at most 10 | 1.5521 | % | tt sample 8 | 1.5132 | 1.5521 | met on the schematic |
| IIP3 with tones 3 and 5.6 MHz off and IM3 at 400 kHz, peak per tone at the EMF; model | at least 0.32 |  | V |  |  |  | not measured |
| supply current at 1.8 V, 27 C, 698 MHz, load quad excluded; transistors | at most 12 | 2.8819 | mA | tt flo=698000000.0 | 2.8819 | 2.8819 | met on the schematic |
| stretch: rejection at 3 MHz offset, typical | at least 7 | 6.2228 | dB | tt flo=698000000.0 | 6.2228 | 6.2456 | missed on the schematic (stretch) |
| stretch: noise figure over 1 kOhm, an estimate from .noise through the model | at most 6 |  | dB |  |  |  | not measured (stretch) |
| model against the extracted transistors on 3 MHz rejection, parameters from the same corner | at most 1 |  | dB |  |  |  | not measured |
| phase margin of the Gm's self-bias loop | at least 60 | 65.49 | deg | ss_cold | 65.49 | 78.19 | met on the schematic |
| phase margin of the squarer's self-bias loop | at least 60 | 89.82 | deg | ss_cold | 89.82 | 95.98 | met on the schematic |
| time from the supply reaching 90% until the Gm output common mode is within 2% of its final value | at most 1000 | 264.8 | ns | tt | 215.3 | 264.8 | met on the schematic |
| time from the supply reaching 90% until both squarer outputs swing rail to rail within 10% | at most 1000 | 0.7166 | ns | ss_cold | 0.7159 | 0.7166 | met on the schematic |
| self-checking bench of the sequencer against its reference model | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| quad-node capacitance per side with every switch off: switches, Gm, test gates, bias and wiring | at most 70 | 51.26 | fF | ss_cold flo=698000000.0 | 38.742 | 51.26 | met on the schematic |
| smallest gap between adjacent switch gates at Vth, whole filter; negative is an overlap | at least 0 | -35.148 | ps | ff_hot flo=470000000.0 | -35.148 | 8.5219 | missed on the schematic |
| largest gap between adjacent switch gates at Vth, whole filter | at most 10 | 18.144 | ps | ss_cold flo=698000000.0 | -21.857 | 18.144 | missed on the schematic |
| slivers and missing pulses on the switch gates over the filter window | at most 0 | 0 |  | tt flo=470000000.0 | 0 | 0 | met on the schematic |
| swing of ck and ckb, the lower, as a share of vdd, from a 2xLO sine of 0.2 V peak a side | at least 90 | 102.88 | % | ff_hot amp=0.2 flo=470000000.0 | 102.88 | 109.95 | met on the schematic |
| slivers and missing pulses on the switch gates from a 2xLO sine of 0.2 V peak a side | at most 0 | 0 |  | tt amp=0.2 flo=470000000.0 | 0 | 0 | met on the schematic |
| smallest gap between adjacent switch gates at Vth, mean less 3 sigma over 30 mismatch samples of the LO chain | at least 0 | -27.533 | ps | ff_hot amp=0.4 flo=470000000.0, 3sigma of 30 samples | -27.533 | -13.827 | missed on the schematic |

The filter's margins on its two binding rows, from the same run:

| Corner, MHz | Width, MHz | Margin on 1.4 MHz | Rejection, dB | Margin on 5 dB |
|---|---|---|---|---|
| tt, 470 | 1.601 | +14.3% | 6.25 | +1.25 |
| tt, 698 | 1.592 | +13.7% | 6.22 | +1.22 |
| ss_cold, 470 | 1.404 | +0.3% | 7.00 | +2.00 |
| ss_cold, 698 | 1.372 | -2.0% | 6.97 | +1.97 |
| ff_hot, 470 | 1.855 | +32.5% | 5.26 | +0.26 |
| ff_hot, 698 | 1.839 | +31.3% | 5.26 | +0.26 |

The width is narrowest at ss_cold, where the MIM is 12% high, and the rejection lowest at ff_hot,
where it is 12% low. With C_BB of 48 units a capacitor the width misses 1.4 MHz at ss_cold, 698 MHz
by 2%, while ff_hot keeps 0.26 dB of rejection. The CI run of b50b26c had read the width 1.421 MHz
there, because its filter bench settled for only 0.5 us and let the LO leak into the centre tone
(note "Filter bench read the width wide"). At the crossed corners the margins are different (note
"Crossed corners"). The gates of adjacent phases overlap at Vth at ff_hot by up to 35 ps and leave a
gap of up to 18 ps at ss_cold, which is what the LO timing rows measure.

Minutes of each simulation in that run, one thread a simulation with up to eight at a time on 8
cores (from the run folders' file times):

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| filter | 11 | 11.7 to 14.6 | 142 |
| blocker | 6 | 10.1 to 11.7 | 63 |
| lochain | 36 | 0.2 to 0.4 | 13 |
| startup | 3 | 1.8 to 2.7 | 7 |
| testmux | 13 | 0.1 | 1.5 |
| cquad | 6 | under 0.1 | 0.1 |
| stability | 3 | under 0.1 | 0.1 |

The whole `.ci/run` took 34.2 minutes on 8 cores and 207 CPU minutes (user and system time of the
run), against an aim of 30 minutes and 240 CPU minutes and a limit of 40 minutes. The run of b50b26c
took 45.5 minutes and 277 CPU minutes. Device bypass (ngspice's bypass option) cut a filter run by
17%, and the blocker bench's three cases now take 1.04 us each against 1.0, 1.5 and 1.5 us, while the
filter bench settles for 0.7 us against 0.5 us. Another simulation ran on one core beside this run
for about ten of its minutes. signoff starts the runs in the order of the locked rows, so the eleven
filter runs go first and the last blocker run started 23 minutes in and ended at 33 minutes.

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

## Model, sequencer and flow

The harmonic-transfer model in `model/` solves the switched-RC network exactly, one gate interval
at a time, with the source, each switch's on-resistance and on-time, the quad-node capacitance and
conductance, the four baseband capacitors and a third-order Gm polynomial. The model bench
(`benches/model.py`) takes every parameter from block simulations at the same corner and band edge
(`benches/blocks.py`), writes them to `params.json` in its run folder, and prints the IIP3 and the
noise-figure estimate. The agreement bench (`benches/agreement.py`) runs its own short transient of
the whole filter and compares the rejection at 3 MHz with the model's.

The sequencer's self-checking testbench and reset test are in `tb/` and run in Icarus
(`benches/sequencer.py`). `flow/run.py` takes the sequencer through the stock OpenROAD flow on
sky130hd and times the routed design at the slow and fast corners with a 5% derate.

The planted faults are a test-mux sense gate wired to the force line (caught by row ron), the Gm's
cross-coupled capacitors returned to the same-side output (caught by project row model_node_cap on
the model bench), the sequencer's side taken from the wrong state bit (caught by row
sequencer_bench), and two baseband labels exchanged in the quad layout (caught by LVS).

## Use

The project needs `signoff`, the sign-off command installed on every machine of this project, as
well as ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, the stock OpenROAD flow under
`FLOW_HOME` and the SKY130 PDK under `PDK_ROOT`. `make` and `make test` first run `.ci/setup`, which
installs the Debian packages and Python packages that are missing and stops if signoff, OpenROAD,
Yosys or the PDK is not there. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make` | builds the netlists and layouts and runs the filter bench at typical, 470 and 698 MHz |
| `make test` | the test suite, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make ip` | `build/ip/ketnpathfilter.spice`, the whole IP in one file for a receiver netlist |
| `make flow` | the sequencer through the stock OpenROAD flow, results in `build/flow` |
| `make midband` | the filter at 584 MHz at the three corners, recorded once and not in CI |
| `make band` | the delay code over the band, chosen with the model, recorded once and not in CI |
| `make curves` | the datasheet's plots from the last full run, the band sweep and the mid-band run |
| `make crossings` | each block's short bench at the crossed corners, recorded once and not in CI |
| `make load-shift` | the filter at tt, 698 MHz with the load quad clocked a quarter period late, recorded once |

`cells/ketnpathfilter.sym` is an xschem symbol of the IP for a receiver schematic. It netlists as
an instance of subcircuit ketnpathfilter and includes `build/ip/ketnpathfilter.spice`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics, the hand-written SPICE above them and the IP's symbol |
| `layout/` | the scripts that draw the quad, MIM array and test mux, and their pictures |
| `benches/` | ngspice decks, the model and agreement benches and the measurement scripts |
| `model/` | the harmonic-transfer model |
| `rtl/` | the sequencer |
| `tb/` | the sequencer's testbench and reset test |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and script |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, notes on design failures and the curves script |
| `tests/` | pytest tests of the measurement, model, layout and bench scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
