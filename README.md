# ketnpathfilter

ketnpathfilter is a differential 470 to 698 MHz N-path band-pass filter on SKY130, with its LO chain
and a test mode, for the sub-GHz receiver of a metering chip. It sits between the LNA and the
down-conversion mixer and rejects a strong TV carrier 3 MHz away. Its band within 1 dB of the gain
at the LO is at least 1.4 MHz wide and sits slightly below the LO, so a 1.4 MHz OFDM sub-channel
centred on the LO is not flat within 1 dB at every corner (section "Results"). A 25% quadrature passive mixer of eight nfet switches and four baseband MIM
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
f74b447, in a fresh clone with an empty HOME. Every transistor bench simulates the quad, the MIM
array, the test mux and the Gm from their C-only extraction, and the LO chain from its schematic
netlists, which is why signoff calls each figure "on the schematic". The model rows come from the
harmonic-transfer model with parameters from block simulations at the same corner, and the logic
rows from Icarus and the stock OpenROAD flow.

That run ended with exit 0 and SIGNOFF OPEN for the whole filter, so it is not a sign-off. Every
row of the specification was met. The project's rows lo_overlap and lo_overlap_mismatch are missed
and stand in `signoff/pending`, beside the project's own open items (the sign-off budget, the step
convergence of the filter's figures, the model's width at tt, and the power-down and baseband
capacitor trim, which are not built on main). The three planted faults of this configuration were
caught, and the crossing, the Gm, MIM array, quad and test mux ended in SIGNOFF PASS in their own
configurations.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter on transistors with its LO chain running: rejection at 3 MHz offset, typical | at least 5 | 5.5502 | dB | tt flo=698000000.0 | 5.5502 | 6.2845 | met on the schematic |
| whole filter on transistors with its LO chain running: rejection at 3 MHz offset, every corner | at least 5 | 5.1239 | dB | ff_hot flo=698000000.0 | 5.1239 | 6.463 | met on the schematic |
| rejection at 3 MHz offset over a short fixed-seed mismatch run (LO skew and switch matching), 698 MHz | at least 5 | 5.4926 | dB | tt flo=698000000.0 sample 2 | 5.4926 | 5.9629 | met on the schematic |
| gain from source EMF to Gm output at the LO frequency, test mux off; transistors, every corner | at least 8 | 9.3844 | dB | ss_cold flo=698000000.0 | 9.3844 | 12.165 | met on the schematic |
| width within 1 dB of centre gain; transistors, every corner | at least 1.4 | 1.5636 | MHz | tt flo=470000000.0 | 1.5636 | 1.8677 | met on the schematic |
| rejection at 3 MHz offset, worse side; extracted core, every corner | at least 5 | 5.1239 | dB | ff_hot flo=698000000.0 | 5.1239 | 6.463 | met on the schematic |
| gain drop under a 0.15 V peak differential blocker 3 MHz off; transistors, every corner | at most 1 | 0.15525 | dB | ss_cold flo=698000000.0 | -0.014686 | 0.15525 | met on the schematic |
| held-on switch resistance through the test mux against direct, worst switch; transistors, every corner | at most 10 | 1.5925 | % | ff_hot | 1.501 | 1.5925 | met on the schematic |
| held-on switch resistance through the test mux against direct, worst switch; mismatch run | at most 10 | 1.5814 | % | tt sample 6 | 1.5028 | 1.5814 | met on the schematic |
| IIP3 with tones 3 and 5.6 MHz off and IM3 at 400 kHz, peak per tone at the EMF; model | at least 0.32 | 3.3176 | V | ff_hot flo=470000000.0 | 3.3176 | 3.9058 | met on the schematic |
| supply current at 1.8 V, 27 C, 698 MHz, load quad excluded; transistors | at most 12 | 3.3687 | mA | tt flo=698000000.0 | 3.3687 | 3.3687 | met on the schematic |
| stretch: rejection at 3 MHz offset, typical | at least 7 | 5.5502 | dB | tt flo=698000000.0 | 5.5502 | 6.2845 | missed on the schematic (stretch) |
| stretch: noise figure over 1 kOhm, an estimate from .noise through the model | at most 6 | 4.8644 | dB | ss_cold flo=470000000.0 | 4.0595 | 4.8644 | met on the schematic (stretch) |
| model against the extracted transistors on 3 MHz rejection, parameters from the same corner | at most 1 | 0.2586 | dB | tt flo=698000000.0 | 0.047 | 0.2586 | met on the schematic |
| phase margin of the Gm's self-bias loop | at least 60 | 74.11 | deg | ss_cold | 74.11 | 86.67 | met on the schematic |
| phase margin of the squarer's self-bias loop | at least 60 | 89.82 | deg | ss_cold | 89.82 | 95.98 | met on the schematic |
| time from the supply reaching 90% until the Gm output common mode is within 2% of its final value | at most 1000 | 89.65 | ns | tt | 73.05 | 89.65 | met on the schematic |
| time from the supply reaching 90% until both squarer outputs swing rail to rail within 10% | at most 1000 | 0.7161 | ns | ss_cold | 0.7154 | 0.7161 | met on the schematic |
| self-checking bench of the sequencer against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 8.8629 | ns | tt | 8.8629 | 8.8629 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.129 | ns | tt | 0.129 | 0.129 | met |
| quad-node capacitance per side with every switch off: switches, Gm, test gates, bias and wiring | at most 70 | 67.747 | fF | ss_cold flo=698000000.0 | 42.65 | 67.747 | met on the schematic |
| smallest gap between adjacent switch gates at Vth, whole filter; negative is an overlap | at least 0 | -52.914 | ps | ff_hot flo=470000000.0 | -52.914 | -37.1 | missed on the schematic |
| largest gap between adjacent switch gates at Vth, whole filter | at most 10 | -21.235 | ps | ss_cold flo=698000000.0 | -43.687 | -21.235 | met on the schematic |
| slivers and missing pulses on the switch gates over the filter window | at most 0 | 0 |  | tt flo=470000000.0 | 0 | 0 | met on the schematic |
| swing of ck and ckb, the lower, as a share of vdd, from a 2xLO sine of 0.2 V peak a side | at least 90 | 102.88 | % | ff_hot amp=0.2 flo=470000000.0 | 102.88 | 109.96 | met on the schematic |
| slivers and missing pulses on the switch gates from a 2xLO sine of 0.2 V peak a side | at most 0 | 0 |  | tt amp=0.2 flo=470000000.0 | 0 | 0 | met on the schematic |
| smallest gap between adjacent switch gates at Vth, mean less 3 sigma over 30 mismatch samples of the LO chain | at least 0 | -44.699 | ps | ff_hot amp=0.4 flo=470000000.0, 3sigma of 30 samples | -44.699 | -31.628 | missed on the schematic |
| quad-node capacitance per side that the model takes from its own block simulation | at most 70 | 67.747 | fF | ss_cold flo=698000000.0 | 42.65 | 67.747 | met on the schematic |

The width is also held at the crossing ss_hot_low (ss devices, 1.62 V, 105 C, resistors and
capacitors high), where the switches' on-resistance is highest and the band narrowest, by the
configuration `signoff/crossing.toml` (row width_ss_hot_low). The margins of the two selectivity
rows and the gain at every locked corner, band edge and that crossing, from the same run (code 2 at
both band edges, C_BB of 55 units), with the lower and upper 1 dB points apart:

| Corner, MHz | Width, MHz | Margin on 1.4 MHz | Lower and upper 1 dB points, MHz | Rejection, dB | Margin on 5 dB | Gain, dB |
|---|---|---|---|---|---|---|
| tt, 470 | 1.564 | +11.7% | -0.818, +0.745 | 6.28 | +1.28 | 12.17 |
| tt, 698 | 1.796 | +28.3% | -0.991, +0.805 | 5.55 | +0.55 | 10.82 |
| ss_cold, 470 | 1.570 | +12.1% | -0.835, +0.735 | 6.46 | +1.46 | 10.05 |
| ss_cold, 698 | 1.573 | +12.4% | -0.874, +0.699 | 6.39 | +1.39 | 9.38 |
| ff_hot, 470 | 1.824 | +30.3% | -0.974, +0.850 | 5.31 | +0.31 | 11.98 |
| ff_hot, 698 | 1.868 | +33.4% | -1.036, +0.832 | 5.12 | +0.12 | 11.43 |
| ss_hot_low, 470 | 1.480 | +5.7% | -0.783, +0.697 | 6.49 | +1.49 | 10.29 |
| ss_hot_low, 698 | 1.523 | +8.8% | -0.846, +0.677 | 6.26 | +1.26 | 9.47 |

The project's targets are 5% of width and 0.4 dB of rejection at each of these. The width target is
met everywhere, +5.7% at the narrowest point (ss_hot_low, 470 MHz). The rejection target is missed
at ff_hot, with 5.12 dB at 698 MHz and 5.31 dB at 470 MHz, because C_BB went from 58 to 55 units
to hold the width at ss_hot_low (note "Width at ss_hot_low"). The centre gain at ss_cold keeps
1.38 dB over the gain row.

The band's centre sits below the LO. The midpoint of the two 1 dB points is 36 to 102 kHz below it,
and the upper point lies under +0.7 MHz at ss_cold, 698 MHz and at ss_hot_low, so a 1.4 MHz
channel centred on the LO is not flat within 1 dB at every corner, although the width row, the span
between the two points, holds everywhere.

The figures depend on where ngspice places its timepoints on the switch-gate edges. Finer step
settings read the width at ss_cold about 3% narrower than the CI's setting on earlier trees (note
"Loose truncation control moved the filter's figures", and `signoff/pending`, step_convergence).

The model agrees with the transistors on the rejection within 0.26 dB at every corner and band edge
(row model_agreement), and on the width within 2% at ss_cold and ff_hot. At tt it reads the width
4.7% wide at 470 MHz and 5.9% narrow at 698 MHz, against the project's target of 2%, and this
stands in `signoff/pending` as model_width_agreement:

| Corner, MHz | Rejection, model | Rejection, transistors | Width, model | Width, transistors |
|---|---|---|---|---|
| tt, 470 | 6.09 | 6.28 | 1.637 | 1.564 |
| tt, 698 | 5.81 | 5.55 | 1.690 | 1.796 |
| ss_cold, 470 | 6.39 | 6.46 | 1.545 | 1.570 |
| ss_cold, 698 | 6.32 | 6.39 | 1.542 | 1.573 |
| ff_hot, 470 | 5.24 | 5.31 | 1.846 | 1.824 |
| ff_hot, 698 | 5.07 | 5.12 | 1.876 | 1.868 |

### Sign-off cost

Nearly all of the sign-off's CPU time is transient of the whole filter, so each whole-filter bench
prints the microseconds it simulated (sim_us). Minutes of each simulation in the run of f74b447,
one thread a simulation with up to eight at a time in the whole filter's configuration and one in
each of the others, on 8 cores, from each run folder's command file to its last file (the
crossing's two runs went one after the other):

| Bench | Runs | Microseconds a run | Minutes a run | Microseconds in all | Minutes in all |
|---|---|---|---|---|---|
| filter | 6 | 3.2 | 32.3 to 39.6 | 19.2 | 213.8 |
| filter, mismatch samples | 5 | 1.87 | 21.1 to 25.0 | 9.3 | 114.6 |
| filter, crossing ss_hot_low | 2 | 3.2 | 28 to 29 | 6.4 | 57 |
| blocker | 6 | 3.0 | 28.7 to 34.1 | 18.0 | 184.6 |
| agreement | 6 | 1.67 | 17.6 to 19.8 | 10.0 | 112.5 |
| startup | 3 | 0.75 | 5.2 to 7.9 | 2.3 | 20.8 |
| lochain | 36 | | 0.6 to 1.1 | | 33.5 |
| model | 6 | | 2.6 to 3.6 | | 18.9 |
| flow | 1 | | 3.0 | | 3.0 |
| testmux | 13 | | 0.3 to 0.4 | | 4.7 |
| stability, cquad, sequencer | 10 | | under 0.1 | | 0.4 |
| all | | | | 65.2 | 764 |

The whole `.ci/run` took 95.5 minutes and 696 CPU minutes (user and system time of the run), with
the planted faults, the drawn blocks' and the crossing's configurations and the test suite, and
ended with exit 0. The machine ran at the slow end this time: the filter runs took 10.1 to 12.4 minutes
a simulated microsecond on one thread each, against 3.96 in the run of a97d460, at 40,400 to 44,700 timepoints a
microsecond as before. Two filter runs of another folder ran beside it for its first 19 minutes.
The longest filter run took 39.6 minutes against the filter bench's 40-minute time-out. The budget
(every run within half its bench's minutes, the whole run within 80 minutes and 560 CPU minutes) is
not met, and stands in `signoff/pending` as signoff_cost. The crossing's configuration adds 6.4 us
of whole filter to the 58.8 us of the run of a97d460. The levers taken, their side-by-side
comparisons, the attempts that saved nothing and the bound on what a leaner LO chain can give are in
the note "Sign-off cost".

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
| mimarray | four baseband capacitors of 55 cap_mim_m3_1 units each, common centroid with a dummy ring, drawn |
| gm | AC-coupled inverter Gm with split nfet and pfet gates, neutralised by MIM and dummy-nfet cross capacitors, with the quad-node bias resistors, drawn |
| testmux | twelve nfet force and sense gates from the pads to the quad and baseband nodes, drawn |
| sequencer | SystemVerilog, one state per tester strobe, holds one phase on in test mode |

The leaves are xschem schematics in `cells/`, drawn by hand with a size reason beside each device.
`cells/lochain.spice` and `cells/ketnpathfilter.spice` connect them. The quad, the MIM array, the
test mux and the Gm are drawn by the scripts in `layout/` and every bench simulates their C-only
extraction. The
nets to the blocks that are not drawn keep estimated wire loads. The pulse-width code, 2 over the whole band
for every corner, is in `benches/lo_codes.spice`.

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
| quad | 13.0 x 65.5 | switch on-resistance 76 to 98 Ohm, worst ff_hot (at most 130) | 0.91 Ohm worst, computed by `layout/quad.py` |
| mimarray | 736 x 493 | spread of the four C_BB 0.38 to 0.47%, worst ff_hot (at most 1); 102.3 pF each at tt | 2.47 Ohm to the worst unit, computed by `layout/mimarray.py` |
| testmux | 21.3 x 4.8 | capacitance at the quad node 2.36 to 2.55 fF, worst ss_cold (at most 4) | |
| gm | 51.0 x 148.2 | input capacitance per side at the LO -0.7 to 22.6 fF, worst ss_cold, 698 MHz (at most 25) | |

![quad](layout/quad.png) ![test mux](layout/testmux.png)

![MIM array](layout/mimarray.png) ![Gm](layout/gm.png)

Each block has its own configuration of kind analog (`signoff/quad.toml`, `signoff/mimarray.toml`,
`signoff/testmux.toml`, `signoff/gm.toml`) with DRC, LVS, extraction and one row on the block alone.
The figures in the table are from `signoff run` of each configuration in the CI run of 84ec99a,
each ending in SIGNOFF PASS, except the MIM array's, which are from the CI run of f74b447 with its
55 units a capacitor (C_BB from the model bench at tt in that run).

The quad's final LO drivers are n 12, p 48 um after a first stage of n 6, p 12 um, and the phase
gate's output NAND2 that feeds them is 1.5 times its earlier size. The switch gates rise and fall in
38.4 ps at most (10-90%) at ss_cold, 33.8 ps at tt and 32.9 ps at ff_hot, at both band edges,
against 57 ps with the old drivers (`signoff sim signoff/ketnpathfilter.toml lochain --corner
tt,ss_cold,ff_hot --at flo=470e6,698e6 --at amp=0.4 --samples 0` on the tree of 84ec99a). The
extracted wiring at xp and xn stayed at 9.83 fF a side (notes "Quad driver edges at the budget
once drawn" and "Selectivity margin from the switch on-time at ss_cold").

The Gm's halves are mirrored about the axis, its nfets and pfets sit in ABBA rows with end
dummies, and its bias resistors in two arrays with a dummy at each end. Its coupling capacitors are
0.30 pF, and their bottom plates, 4.03 fF each by Magic's metal3 coefficients as
`layout/gm.py` computes them, sit on the gate nodes. With the drawn Gm the quad node reads 42.7 to
67.7 fF in the cquad bench in the CI run of 84ec99a, against 38.7 to 51.3 fF with the schematic Gm
in the CI run of cd6e38c (notes "Gm coupling-capacitor plates at the quad node" and "Gm wiring at the
quad node once drawn"). Capacitance is
extracted, resistance is not, so each layout script computes the strap resistance of every
switch-to-capacitor path from its own geometry and fails past its share of a 5 Ohm budget. Magic's
extraction writes no nrd and nrs, so the extracted switches read about 14 Ohm below the schematic.

## Model, sequencer and flow

The harmonic-transfer model in `model/` solves the switched-RC network exactly over one LO period,
piece by piece, with the source, the quad-node capacitance and conductance, the four baseband
capacitors and a third-order Gm polynomial. In each piece every switch is held at its mean
conductance there, taken along its gate's waveform from the LO chain run through a DC sweep of the
extracted quad, and the pieces are cut finer along the edges until the rejection moves by less
than 0.01 dB. The model bench (`benches/model.py`) takes every parameter from block simulations at
the same corner and band edge (`benches/blocks.py`), writes them and the pieces to `params.json` in
its run folder, and prints the IIP3, the noise-figure estimate and the pieces' convergence. The
agreement bench (`benches/agreement.py`) runs its own short transient of the whole filter and
compares the rejection at 3 MHz with the model's, and prints the model's width beside it. A
parameter file may also give ideal switches (on-times and on-resistances), for trying a lever by
hand with `python3 -m model FILE`.

The sequencer's self-checking testbench and reset test are in `tb/` and run in Icarus
(`benches/sequencer.py`). `flow/run.py` takes the sequencer through the stock OpenROAD flow on
sky130hd and times the routed design at the slow and fast corners with a 5% derate.

The planted faults are a test-mux sense gate wired to the force line (caught by row ron), the Gm's
cross-coupled capacitors and dummy nfets returned to the same-side output in its schematic and
layout alike (caught by project row model_node_cap on the model bench), the sequencer's side taken from the wrong state bit (caught by row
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
| `make` | builds the netlists and layouts and runs the filter bench at typical, 470 and 698 MHz, printing each row; it ends with signoff sim's status, which is non-zero while rows are missed there (today lo_overlap and the stretch rejection) |
| `make test` | the test suite, then `signoff run` on every configuration in `signoff/` (the drawn blocks' and the crossing's beside the whole filter's, one core each), then prints `signoff/pending` |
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
| `signoff/` | the sign-off configurations (the whole filter, its crossing and the drawn blocks), the part that the two filter configurations share, the copy of the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, notes on design failures and the curves script |
| `tests/` | pytest tests of the measurement, model, layout and bench scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
