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
cf97d31, in a fresh clone with an empty HOME. Every transistor bench simulates the quad, the MIM
array, the test mux and the Gm from their C-only extraction, and the LO chain from its schematic
netlists, which is why signoff calls each figure "on the schematic". The model rows come from the
harmonic-transfer model with parameters from block simulations at the same corner, and the logic
rows from Icarus and the stock OpenROAD flow.

That run ended with exit 0 and SIGNOFF OPEN for the whole filter, so it is not a sign-off. Every
row of the specification was met. The project's rows lo_overlap and lo_overlap_mismatch are missed
and stand in `signoff/pending`, beside the project's own open items (the sign-off budget, the step
convergence of the filter's figures, the model's width at tt, and the power-down and baseband
capacitor trim, which are not built on main). The three planted faults of this configuration were caught, and the
Gm, MIM array, quad and test mux ended in SIGNOFF PASS in their own configurations.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole filter on transistors with its LO chain running: rejection at 3 MHz offset, typical | at least 5 | 5.8719 | dB | tt flo=698000000.0 | 5.8719 | 6.6167 | met on the schematic |
| whole filter on transistors with its LO chain running: rejection at 3 MHz offset, every corner | at least 5 | 5.4119 | dB | ff_hot flo=698000000.0 | 5.4119 | 6.7911 | met on the schematic |
| rejection at 3 MHz offset over a short fixed-seed mismatch run (LO skew and switch matching), 698 MHz | at least 5 | 5.8315 | dB | tt flo=698000000.0 sample 2 | 5.8315 | 6.2637 | met on the schematic |
| gain from source EMF to Gm output at the LO frequency, test mux off; transistors, every corner | at least 8 | 9.3943 | dB | ss_cold flo=698000000.0 | 9.3943 | 12.171 | met on the schematic |
| width within 1 dB of centre gain; transistors, every corner | at least 1.4 | 1.4835 | MHz | tt flo=470000000.0 | 1.4835 | 1.7682 | met on the schematic |
| rejection at 3 MHz offset, worse side; extracted core, every corner | at least 5 | 5.4119 | dB | ff_hot flo=698000000.0 | 5.4119 | 6.7911 | met on the schematic |
| gain drop under a 0.15 V peak differential blocker 3 MHz off; transistors, every corner | at most 1 | 0.15351 | dB | tt flo=470000000.0 | 0.036165 | 0.15351 | met on the schematic |
| held-on switch resistance through the test mux against direct, worst switch; transistors, every corner | at most 10 | 1.5929 | % | ff_hot | 1.5009 | 1.5929 | met on the schematic |
| held-on switch resistance through the test mux against direct, worst switch; mismatch run | at most 10 | 1.5793 | % | tt sample 4 | 1.496 | 1.5793 | met on the schematic |
| IIP3 with tones 3 and 5.6 MHz off and IM3 at 400 kHz, peak per tone at the EMF; model | at least 0.32 | 3.4738 | V | ff_hot flo=470000000.0 | 3.4738 | 4.1009 | met on the schematic |
| supply current at 1.8 V, 27 C, 698 MHz, load quad excluded; transistors | at most 12 | 3.3687 | mA | tt flo=698000000.0 | 3.3687 | 3.3687 | met on the schematic |
| stretch: rejection at 3 MHz offset, typical | at least 7 | 5.8719 | dB | tt flo=698000000.0 | 5.8719 | 6.6167 | missed on the schematic (stretch) |
| stretch: noise figure over 1 kOhm, an estimate from .noise through the model | at most 6 | 4.8644 | dB | ss_cold flo=470000000.0 | 4.0595 | 4.8644 | met on the schematic (stretch) |
| model against the extracted transistors on 3 MHz rejection, parameters from the same corner | at most 1 | 0.257 | dB | tt flo=698000000.0 | 0.053 | 0.257 | met on the schematic |
| phase margin of the Gm's self-bias loop | at least 60 | 74.11 | deg | ss_cold | 74.11 | 86.67 | met on the schematic |
| phase margin of the squarer's self-bias loop | at least 60 | 89.82 | deg | ss_cold | 89.82 | 95.98 | met on the schematic |
| time from the supply reaching 90% until the Gm output common mode is within 2% of its final value | at most 1000 | 90 | ns | tt | 73.05 | 90 | met on the schematic |
| time from the supply reaching 90% until both squarer outputs swing rail to rail within 10% | at most 1000 | 0.7162 | ns | ss_cold | 0.7156 | 0.7162 | met on the schematic |
| self-checking bench of the sequencer against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 8.8629 | ns | tt | 8.8629 | 8.8629 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.129 | ns | tt | 0.129 | 0.129 | met |
| quad-node capacitance per side with every switch off: switches, Gm, test gates, bias and wiring | at most 70 | 67.747 | fF | ss_cold flo=698000000.0 | 42.65 | 67.747 | met on the schematic |
| smallest gap between adjacent switch gates at Vth, whole filter; negative is an overlap | at least 0 | -52.91 | ps | ff_hot flo=470000000.0 | -52.91 | -36.977 | missed on the schematic |
| largest gap between adjacent switch gates at Vth, whole filter | at most 10 | -22 | ps | ss_cold flo=698000000.0 | -43.707 | -22 | met on the schematic |
| slivers and missing pulses on the switch gates over the filter window | at most 0 | 0 |  | tt flo=470000000.0 | 0 | 0 | met on the schematic |
| swing of ck and ckb, the lower, as a share of vdd, from a 2xLO sine of 0.2 V peak a side | at least 90 | 102.88 | % | ff_hot amp=0.2 flo=470000000.0 | 102.88 | 109.96 | met on the schematic |
| slivers and missing pulses on the switch gates from a 2xLO sine of 0.2 V peak a side | at most 0 | 0 |  | tt amp=0.2 flo=470000000.0 | 0 | 0 | met on the schematic |
| smallest gap between adjacent switch gates at Vth, mean less 3 sigma over 30 mismatch samples of the LO chain | at least 0 | -44.699 | ps | ff_hot amp=0.4 flo=470000000.0, 3sigma of 30 samples | -44.699 | -31.628 | missed on the schematic |
| quad-node capacitance per side that the model takes from its own block simulation | at most 70 | 67.747 | fF | ss_cold flo=698000000.0 | 42.65 | 67.747 | met on the schematic |

The margins of the two selectivity rows and the gain at every locked corner and band edge, from the
same run (code 2 at both band edges, C_BB of 58 units):

| Corner, MHz | Width, MHz | Margin on 1.4 MHz | Rejection, dB | Margin on 5 dB | Gain, dB |
|---|---|---|---|---|---|
| tt, 470 | 1.484 | +6.0% | 6.62 | +1.62 | 12.17 |
| tt, 698 | 1.704 | +21.7% | 5.87 | +0.87 | 10.81 |
| ss_cold, 470 | 1.488 | +6.3% | 6.79 | +1.79 | 10.05 |
| ss_cold, 698 | 1.485 | +6.1% | 6.74 | +1.74 | 9.39 |
| ff_hot, 470 | 1.730 | +23.6% | 5.61 | +0.61 | 11.98 |
| ff_hot, 698 | 1.768 | +26.3% | 5.41 | +0.41 | 11.43 |

The project's targets are 5% of width and 0.4 dB of rejection at each of these, and both are met
everywhere: +6.0% at the narrowest point (tt, 470 MHz) and +0.41 dB at ff_hot, 698 MHz. C_BB went
from 56 to 58 units for this, where the model with switches that follow their gates put the
balance (notes "Selectivity margin from the switch on-time at ss_cold" and "Model from the
switch-gate waveforms"). The figures depend on where ngspice places its timepoints on the
switch-gate edges. On the tree of 56 units a tighter truncation check or a 12.5 ps step cap read
the width at ss_cold, 698 MHz about 3% narrower than the CI's setting, and the rejection at
ff_hot, 698 MHz 5.18 to 5.28 dB against 5.23, every row still met (note "Loose truncation control
moved the filter's figures", and `signoff/pending`, step_convergence). On 58 units the filter at ss_cold, 698 MHz with trtol 3 read 1.443 MHz
(+3.1%) and 6.86 dB against the CI setting's 1.485 MHz and 6.74 dB, so under the finer setting the
width target is missed there. The centre gain at ss_cold keeps
1.39 dB over the gain row.

The model agrees with the transistors on the rejection within 0.26 dB at every corner and band edge
(row model_agreement), and on the width within 2% at ss_cold and ff_hot. At tt it reads the width
4.7% wide at 470 MHz and 5.9% narrow at 698 MHz, against the project's target of 2%, and this
stands in `signoff/pending` as model_width_agreement:

| Corner, MHz | Rejection, model | Rejection, transistors | Width, model | Width, transistors |
|---|---|---|---|---|
| tt, 470 | 6.41 | 6.62 | 1.553 | 1.484 |
| tt, 698 | 6.13 | 5.87 | 1.603 | 1.704 |
| ss_cold, 470 | 6.71 | 6.79 | 1.465 | 1.488 |
| ss_cold, 698 | 6.65 | 6.74 | 1.463 | 1.485 |
| ff_hot, 470 | 5.53 | 5.61 | 1.750 | 1.730 |
| ff_hot, 698 | 5.36 | 5.41 | 1.779 | 1.768 |

### Sign-off cost

Nearly all of the sign-off's CPU time is transient of the whole filter, so each whole-filter bench
prints the microseconds it simulated (sim_us). Minutes of each simulation in the run of a97d460,
one thread a simulation with up to eight at a time on 8 cores, from each run folder's command file
to its last file:

| Bench | Runs | Microseconds a run | Minutes a run | Microseconds in all | Minutes in all |
|---|---|---|---|---|---|
| filter | 6 | 3.2 | 11.2 to 13.9 | 19.2 | 76.0 |
| filter, mismatch samples | 5 | 1.87 | 8.0 to 8.5 | 9.3 | 41.5 |
| blocker | 6 | 3.0 | 8.9 to 10.5 | 18.0 | 57.3 |
| agreement | 6 | 1.67 | 4.4 to 5.3 | 10.0 | 28.5 |
| startup | 3 | 0.75 | 1.3 to 2.0 | 2.3 | 5.3 |
| lochain | 36 | | 0.2 to 0.5 | | 11.1 |
| model | 6 | | 0.9 to 1.3 | | 6.7 |
| flow | 1 | | 1.2 | | 1.2 |
| testmux | 13 | | 0.1 to 0.2 | | 1.9 |
| stability, cquad, sequencer | 10 | | under 0.1 | | 0.2 |
| all | | | | 58.8 | 230 |

The whole `.ci/run` took 33.0 minutes on 8 cores and 236 CPU minutes (user and system time of the
run), with the planted faults, the four drawn blocks' own configurations and the test suite. The
filter ran at 3.96 CPU minutes a simulated microsecond and 41,200 to 45,300 timepoints a
microsecond (the same in the run of a43404e). Scaled to the slowest rate seen on this
project's machines, 11.5 CPU minutes a microsecond, the same run would take about 96 minutes and
685 CPU minutes, and its longest filter run about 40 minutes, at the filter bench's 40-minute
time-out. The budget (every run within half its bench's minutes, the whole run within 80 minutes
and 560 CPU minutes) is not met, and stands in `signoff/pending` as signoff_cost. The levers taken,
their side-by-side comparisons, the attempts that saved nothing and the bound on what a leaner LO
chain can give are in the note "Sign-off cost". The tree of 84ec99a simulated 68.4 us of whole
filter in its CI run, against 58.8 us now. With switches that follow their gates a model bench
run took 0.9 to 1.3 minutes, against 0.8 to 1.2 in the run of b28bb8f.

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
| mimarray | four baseband capacitors of 58 cap_mim_m3_1 units each, common centroid with a dummy ring, drawn |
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
| mimarray | 672 x 557 | spread of the four C_BB 0.15 to 0.18%, worst ff_hot (at most 1); 107.8 pF each at tt | 2.66 Ohm to the worst unit, computed by `layout/mimarray.py` |
| testmux | 21.3 x 4.8 | capacitance at the quad node 2.36 to 2.55 fF, worst ss_cold (at most 4) | |
| gm | 51.0 x 148.2 | input capacitance per side at the LO -0.7 to 22.6 fF, worst ss_cold, 698 MHz (at most 25) | |

![quad](layout/quad.png) ![test mux](layout/testmux.png)

![MIM array](layout/mimarray.png) ![Gm](layout/gm.png)

Each block has its own configuration of kind analog (`signoff/quad.toml`, `signoff/mimarray.toml`,
`signoff/testmux.toml`, `signoff/gm.toml`) with DRC, LVS, extraction and one row on the block alone.
The figures in the table are from `signoff run` of each configuration in the CI run of 84ec99a,
each ending in SIGNOFF PASS, except the MIM array's, which is from the CI run of cf97d31 with its
58 units a capacitor (C_BB from the model bench at tt in that run).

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
| `make test` | the test suite, then `signoff run` on every configuration in `signoff/` (the drawn blocks' beside the whole filter's, one core each), then prints `signoff/pending` |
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
