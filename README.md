# Erdcell

Erdcell is a 16-word by 16-bit 8T SRAM macro for IHP SG13G2, built from sg13_lv
devices only. It holds the register banks of an industrial motor-control chip and
is designed to read within 5 ns from 1.0 to 1.32 V and from -40 to 125 C. Each
word is one row of sixteen 8T cells. Every column has its own single-ended read
bitline (RBL) and its own StrongArm sense amplifier, which compares the RBL with a
reference node sampled from VREF. Nothing is trimmed.

```
   A[3:0] WE CE RST_N          D[15:0]             CLK
      |                          |                  |
 +----v--------------+           |         +--------v---------+
 | erdcell_ctrl      |<----------+---------| erdcell_timer    |  WL_EN, WR_EN, PCH_N, SAEN
 | 6 kit latches,    |   HOLD    |         | delay chains,    |-------------------------+
 | open while HOLD   |---------->|-------->| HOLD             |                         |
 | is low            | READ,WRITE|         +------------------+                         |
 +--+----------------+           |                                                      |
ADDR|            +---------------v--------------+                                       |
 +--v--------+   | erdcell_writedriver x16      |  data latch open while HOLD is low,   |
 | erdcell_  |   | WBL, WBLB released between   |  differential drive on WR_EN          |
 | decoder   |   | writes                       |                                       |
 | 4 to 16,  |   +---------------+--------------+                                       |
 | RWL, WWL  |   +---------------v--------------------------------------------+         |
 | drivers   |-->| erdcell_column x16 (drawn, simulated extracted)            |<--------+
 +-----------+   |   erdcell_bitcell x16 on RBL, WBL, WBLB (array supply VDDA)|
  RWL[15:0]      |   RBL precharge PMOS, SAE buffer from SAEN                 |<-- VREF (0.83 x VDD)
  WWL[15:0]      |   erdcell_sense: reference node, StrongArm, SR latch, Q    |--> Q (10 fF)
                 +------------------------------------------------------------+
```

## Results

The tables below come from `signoff run --release` on a clean clone of this
repository at commit 6f4f550 on 2026-12-27 (06:02 to 06:48 UTC, four
simulations at once beside a clock search of four). It ended `SIGNOFF PASS`
for `signoff/erdcell.toml`, with 155.5 CPU minutes (9239 s user and 94 s
system) and 45.6 minutes of wall time.
`signoff run --release signoff/column.toml` on the same clone ended
`SIGNOFF FAIL`, because the column's wire goal of 90 fF, which stands in
`signoff/pending` after three attempts, is missed (145.62 fF); its DRC, LVS,
extraction, read bench and planted fault passed, and its area goal (700 um2)
was met at 556.4 um2. Every row of the specification passed. Of the three
offset rows, which are stretch rows and gate nothing, two now meet their
stretch limit and the one at ff, 125 C misses it. In every macro-level bench
the sixteen columns are the drawn column's capacitance-only extraction, and
every other block is simulated from its schematic. The hold and write benches
simulate the bitcell's schematic. The logic bench and the reset test run the
real-number model with the control RTL inside it, and the flow rows come from
the routed control logic. Worst is the least favourable value over the row's
corners and samples, and Where is the corner, supply, temperature or mismatch
sample that gave it.

| Row | What | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical | checkerboard and inverse, bits read back correctly, typical corner | at least 512 bits | 512 bits | tt | met, column extracted |
| function | checkerboard and inverse, bits read back correctly, every corner | at least 512 bits | 512 bits | every corner | met, column extracted |
| bit_errors | checkerboard and inverse written and read, drawn column extracted | at most 0 bits | 0 bits | every corner | met, column extracted |
| access_time | clock edge to valid output driving 10 fF, drawn column extracted | at most 5 ns | 2.9704 ns | ss_cold | met, column extracted |
| bit_errors_slow_hot | checkerboard and inverse at the slow process, 1.0 V and 125 C | at most 0 bits | 0 bits | ss_cold temp=125 | met, column extracted |
| access_time_slow_hot | access time at the slow process, 1.0 V and 125 C | at most 5 ns | 3.1377 ns | ss_cold temp=125 | met, column extracted |
| read_energy | supply energy of one word read | at most 5 pJ | 2.9879 pJ | tt | met, column extracted |
| low_supply | checkerboard and inverse at 0.9 V | at least 512 bits | 512 bits | tt vdd=0.9 | met, column extracted (stretch) |
| leakage | idle supply current of the macro for each bit, CLK and the inputs parked low | at most 10 nA | 9.6984 nA | ff_hot | met, column extracted |
| model_agreement | real-number model against the transistors, access time | at most 15 % | 4.68 % | fs_cold | met, model against the macro with the column extracted |
| read_signal | read bitline against reference at the sense instant, worse data value, 15 cells leaking | at least 50 mV | 173.83 mV | ff_hot vdd=1.0 sample 4 | met, column extracted |
| sa_offset | worst sense amplifier offset | at most 25 mV | 31.667 mV | ff_hot vdd=1.32 sample 3 | missed, column extracted (stretch) |
| hold_snm | hold static noise margin at 1.0 V | at least 80 mV | 306.23 mV | ff_hot sample 6 | met, schematic |
| write_margin | write margin at 1.0 V | at least 100 mV | 260.37 mV | ss_cold sample 10 | met, schematic |
| logic_bench | self-checking bench of the control logic around the model | at most 0 | 0 | 5000 seeded cycles | met, model |
| reset_known | control logic outputs after reset, Icarus | at most 0 | 0 | | met, model |
| flow_setup | worst setup slack of the routed control logic, slow and fast corners, 5% derate | at least 0 ns | 1.4901 ns | slow | met, routed logic |
| flow_hold | worst hold slack of the routed control logic, slow and fast corners, 5% derate | at least 0 ns | 0.1677 ns | slow | met, routed logic |
| flow_violations | routing violations of the control logic | at most 0 | 0 | | met, routed logic |
| model_read_slow | the pattern's slowest read, read once by the macro on transistors in the model bench | at most 0 bits | 0 bits | ss_cold | met, column extracted |
| read_signal_sf_hot | read signal, slow NMOS at 125 C | at least 50 mV | 176.09 mV | sf_hot sample 6 | met, column extracted |
| read_signal_slow | read signal, slow process at both temperatures | at least 50 mV | 177.72 mV | ss_cold temp=125 sample 6 | met, column extracted |
| sa_offset_sf_hot | worst offset, slow NMOS at 125 C | at most 25 mV | 23.123 mV | sf_hot sample 3 | met, column extracted (stretch) |
| sa_offset_slow | worst offset, slow process at both temperatures | at most 25 mV | 21.594 mV | ss_cold temp=125 sample 3 | met, column extracted (stretch) |

The goals of the same run, read signal less worst offset:

| Goal | Limit | Value |
|---|---|---|
| read_margin_mv (ff_hot, 1.0 and 1.32 V) | at least 50 mV | 142.16 mV |
| read_margin_sf_hot_mv | at least 50 mV | 152.97 mV |
| read_margin_slow_mv (ss, -40 and 125 C) | at least 50 mV | 156.12 mV |

The drawn amplifier is now centred. The offset bench with no mismatch flips
within 1.3 mV of balance at tt, ss, 1.0 V, 125 C and ff, 1.32 V, 125 C on the
extracted column, where it flipped 28 to 36 mV off before, and the mean
offset of the mismatch samples is 0.6 to 2.3 mV at every setting (sigma 9.7
to 13.4 mV, `make mismatch`). The worst offset fell from 70.0 to 31.7 mV. The
margin this won is kept as margin: VREF moved from 0.8 to 0.83 VDD to balance
the stored 1 against the weakest stored 0, and the sense instant stayed where
it was. The slowest margin rose from 107.1 to 142.2 mV, now at ff, 1.0 V,
125 C, with access at the worst corner at 3.14 ns and read energy at tt at
2.99 pJ. The datasheet gives each data value's signal at every setting.

The planted faults of both configurations were caught in the same runs:

| Fault | Caught by |
|---|---|
| `fault_bitcell_ratio`, the half-cell pull-up drawn like a logic PMOS | write_margin, 48.06 mV at sf_hot, 1.0 V, sample 18 |
| `fault_sae_chain`, two stages dropped from the sense delay | model_read_slow, 8 wrong bits at ss_cold |
| `fault_we_polarity`, WE's polarity slipped in the control logic | logic_bench, 5179 failures |
| `fault_layout` (column), the bitcell's WBLB via left out | LVS of the drawn column |

The pattern bench at each corner of the same run (column extracted, slowest
of the 32 counted reads), each with 512 q_edges and no bit error. SAE is
column 0's own enable. Its rise (10 to 90%) and its fall (CLK's fall to SAE's
mid-rail crossing) are read on the pattern's time step, which is up to 0.2 ns
at those edges, so they are upper bounds (the datasheet gives the rise from
the finer readsignal deck).

| Corner | Access | RWL from CLK | SAE from CLK | SAE rise | SAE fall after CLK falls | Read energy |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 1.68 ns | 0.53 ns | 0.99 ns | 0.19 ns | 0.65 ns | 2.99 pJ |
| tt, 0.9 V, 27 C | 3.26 ns | 1.07 ns | 1.87 ns | 0.34 ns | 1.26 ns | 1.60 pJ |
| ss, 1.0 V, -40 C | 2.97 ns | 1.00 ns | 1.66 ns | 0.27 ns | 1.23 ns | 1.93 pJ |
| ss, 1.0 V, 125 C | 3.14 ns | 0.99 ns | 1.80 ns | 0.33 ns | 1.20 ns | 2.01 pJ |
| sf, 1.0 V, 125 C | 2.64 ns | 0.80 ns | 1.52 ns | 0.29 ns | 0.91 ns | 2.09 pJ |
| fs, 1.0 V, -40 C | 2.36 ns | 0.80 ns | 1.38 ns | 0.25 ns | 0.99 ns | 1.99 pJ |
| ff, 1.32 V, 125 C | 1.42 ns | 0.42 ns | 0.85 ns | 0.19 ns | 0.48 ns | 4.01 pJ |

The leak bench of the same run gave 9.70 nA a bit at ff_hot with all zeros
stored (cells 2.24, periphery 7.45, VREF 0.001 nA a bit), within the 9.72 nA
of the column before it was redrawn. `make wire-corner` on the design of
24f1219 (2026-12-26 15:14 UTC, every extracted capacitor 1.1 times larger)
read all 512 bits at ss, 1.0 V, 125 C in 3.17 ns, and was not run again. The
datasheet gives the figures by corner, the margins, the model, the clock
limits and the control logic for an integrator, with the run behind each.

### Run time

`make signoff` runs as many simulations at once as the machine has cores and
prints the CPU time of each `signoff run`. A run's seconds move with the
machine's load by a third or more, so each pattern run is also counted in
ngspice's time points and Newton iterations (its `rusage`), which do not. The
pattern bench prints both as `time_points` and `newton_iterations`.

| Pattern run | Time points | Newton iterations | Analysis time, release 6f4f550 |
|---|---|---|---|
| tt, 1.2 V, 27 C | 8559 | 38,933 | 1057.0 s |
| ff, 1.32 V, 125 C | 8835 | 38,596 | 836.5 s |
| fs, 1.0 V, -40 C | 7644 | 37,221 | 1011.4 s |
| ss, 1.0 V, -40 C | 7923 | 40,084 | 1089.5 s |
| sf, 1.0 V, 125 C | 7376 | 34,059 | 944.8 s |
| ss, 1.0 V, 125 C | 7499 | 36,498 | 774.4 s |
| tt, 0.9 V, 27 C | 7269 | 35,529 | 759.8 s |

The seven runs hold 55,105 time points and 260,920 Newton iterations, about
4.7 iterations a point. The release run of 6f4f550 ran four simulations at
once beside a clock search of four, on eight cores. The tt deck of 9f37e22,
before the amplifier was centred, took 8647 time points and 40,123
iterations, against 8559 and 38,933 now.

A quiet `signoff run --release` with two simulations at once, as a 2-core
machine would run, was made on a clean clone at 0409d09 (2026-12-27, 07:28 to
08:46 UTC, nothing else running but short scripts). It ended `SIGNOFF PASS` with the figures of
the release run above, to the last digit, and took 152.7 CPU minutes
(9070 s user and 92 s system) and 78 minutes of wall time, within the plan's
budget of 190 CPU minutes and the standing target of 200. Its pattern runs
took 713 to 844 s of ngspice analysis time each, within the plan's 900 s a
run, with the time points and Newton iterations of the table above. The
earlier quiet run of 4d320a2, on the column before the amplifier was centred,
took 269.9 CPU minutes and 139 minutes of wall time, and its pattern runs 1160
to 1610 s each (design failures, "Whole run over the CPU budget on the
redrawn column"). The tt pattern's counts moved by 3% or less since 9f37e22,
so the machine's state made most of that difference.

A `.ci/run` of 0409d09 on a clean clone with an empty HOME and the default of
eight simulations at once (2026-12-27, 07:03 to 07:24 UTC, nothing else
running) exited 0: 377 pytest cases passed, and it ended `SIGNOFF PASS` for
the macro and `SIGNOFF OPEN` for the column, with the figures of the release
run above, to the last digit. It took 21 minutes of wall time (1252 s) and
152.0 CPU minutes in all; its `signoff run` of the macro took 150.8 CPU
minutes (8961 s user and 86 s system) and 1225 s of wall time.

## Layout

The column (`erdcell_column`) is drawn by `layout/column.py` with KLayout's
Python module, on a rule and layer map written in the style of a mapped-PDK
API (layers and rules looked up by generic name, after "Human Language to
Analog Layout Using GLayout Layout Automation Framework", section 2.1). Every
value in the map names the kit rule it comes from, and a test compares each
value with the kit's own DRC deck. `layout/bitcell.py` draws the 8T cell and
`layout/sense.py` the amplifier slice below the cells. Both read the device
sizes from the cell files, so a size change in `cells/` redraws the column.

![Drawn column](doc/column.png)

The column is drawn at its bitcell's pitch. The figures come from
`signoff run signoff/column.toml` on the drawn column (LVS area and
capacitance-only extraction).

| Item | Value |
|---|---|
| Column | 5.525 um by 100.69 um, 556.4 um2 by LVS |
| Sixteen columns | 88.4 um wide, 34.8 um2 a bit |
| Bitcell | 5.525 um by 3.54 um (19.56 um2), every other word mirrored so that pairs share wells, ties and rails |
| Amplifier slice | 43.27 um tall: the SR latch and Q driver, the output inverters with the SAE buffer, the latch, the input pair in two strips, the tail, the reference drains, the precharge and reference switch, and above them the reference node's dummy line |
| Extracted wire | 145.62 fF in all; X1 2.24, X2 2.03, OUT1 2.69, OUT2 2.66, SAE 4.01 fF |
| RBL and REF | 18.43 and 17.78 fF of extracted capacitance (REF 3.5% below RBL) |
| Tracks | RBL, WBL and WBLB on Metal2 (RBL on Metal4 across the dummy block), VSS and VDDA on Metal2 at the column edges, VDD on Metal4 over the array |
| Row lines | RWL0 to RWL15, WWL0 to WWL15, PCH_N, SAEN and VREF on Metal3 from edge to edge, so columns abut |
| Input pair | two strips, mirror images about the column's centre, so X1 and X2 drain from equal strip ends |
| Reference node | zero-Vds dummy drains (2.52 um) joined on Metal2, and a 50.6 um dummy line folded between VSS shields above the amplifier's devices |

`signoff/column.toml` runs the kit's DRC, LVS by Magic and netgen, the
capacitance-only extraction and the column's own read bench at tt, ss_cold
and ff_hot, and holds the column to two goals: 700 um2 of area, which it
meets, and 90 fF of wire, which it misses (see the design failures, "Column
wire over its goal"). The macro's configuration simulates all sixteen
columns as the extracted netlist. `layout/rule_check.py` measures LU.b and
the wide-metal spacing rules on the built GDS, and `make test` runs it
through pytest. A pytest case extracts the column and checks that REF's
capacitance lies within 5% of RBL's.

VSS, VDDA and VDD reach the column's top and bottom edges, but run along the
column and cross no column edge, and the amplifiers of abutted columns share
their n-wells. The macro's top level must therefore strap VDD and VSS across
the columns, and tie VDDA to VDD. `make abutted` places three drawn columns
side by side with such straps (VDD on Metal3 above the array, VSS on Metal3
below the amplifiers). On the column of 29c081f, DRC and LVS passed, the
joint extraction gave the middle column's RBL 0.020 fF to each neighbour's
RBL, and a stored 1 read 207.45 mV with both neighbours reading 0 against
208.46 mV with both reading 1 (ss, 1.0 V, 125 C, extracted, no mismatch,
VREF then at 0.8 VDD). The same check failed DRC on the column of ebdb49c,
whose README said that it passed (design failures, "Abutted columns' ground
stubs").

The extracted wire is a set of plain capacitors, which the kit's passive
corners do not scale, so every corner simulates the drawn wire at its
nominal value (a `tool:` row in `signoff/pending`). `make wire-corner`
scales it to the worst passive corner's 1.1 and runs the pattern at ss,
1.0 V, 125 C (see Results).

## Model

`rtl/erdcell_model.sv` is a real-number model of the macro with its ports. It
holds the array, the control RTL, the input delays, HOLD and the data latches,
and times each read from the block figures of its corner: SAE from the timer,
the stored 0's RBL fall from the read current and the RBL capacitance, the
other cells' leakage, the row-line coupling, the kickback residue, the
StrongArm's decision time t0 + tau ln(VDD / 2 / dV) and the output stage. A
bit whose signal at SAE is below the worst offset reads wrong.

The model bench (`benches/model.py`, a command bench of `signoff/erdcell.toml`)
simulates the timer, decoder and two drawn columns with the other columns'
load (`benches/model_column.sp`), one bitcell (`benches/model_cell.sp`) and the
amplifier in its column (`benches/model_amp.sp`) at the corner, writes the
parameters, runs the pattern in the model in Icarus and reads the pattern's
slowest read once on the whole macro as the reference. It prints the model's
access time, the reference and their difference, which model_agreement holds to
15%, and the reference read's wrong bits, which model_read_slow holds to 0 at
ss_cold. `make march` and `make words64` run March C- and the 64-word array in
the model; the datasheet records their results, failures too. The 64-word
array with this column and the 16-word timer reads wrong at every 1.0 V
corner (model, redrawn column before the amplifier was centred).

## Control logic

`benches/logic_bench.sv` drives the model with the control RTL inside it
through 5000 seeded random reads, writes and idle cycles, with inputs changing
0.4 ns and 0.05 ns after the rising edge and resets between accesses, and
checks every Q. `benches/reset.sv` asserts RST_N with unknown and random inputs
and counts unknown outputs of the control logic and of the model. Both run in
Icarus through `benches/logic.py`, as command benches with no corner.

`flow/flow.py` takes `rtl/erdcell_ctrl.sv` through the kit's stock OpenROAD
flow for ihp-sg13g2, routed, and times the extracted layout at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.
`flow/constraint.sdc` clocks the latches from HOLD with the macro's 10 ns cycle,
and its input and output delays follow the macro's HOLD, input delay and
predecode edges from the schematic. The flow's own `make lvs` fails as
installed, so the script does not call it. Its `make drc`, run once by hand,
reported only whole-die density and fill rules, which `violations` does not
count. To meet hold and removal behind its own clock tree, the flow adds five
delay cells (RST_N and A[3:0]), which the macro's simulated netlist does not
contain. The flow took 54 s of CPU time in its own run.

## Use

You need the tools listed under Tools on the path and `PDK_ROOT` pointing at the
kit folder that holds `ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make` | Builds everything from source (the control latches through Yosys, the typed-out netlists and decks, the column's GDS) and runs the pattern bench once at tt, 1.2 V, 27 C, printing its figures. The pattern run takes 15 to 20 minutes on one core, and its deck and log are in `build/signoff/erdcell.sim.pattern/spec/pattern`. |
| `make test` | Runs the pytest tests, then `signoff run` whole on every configuration in `signoff/`, with as many simulations at once as the machine has cores (`SIGNOFF_JOBS` sets another count). This is the test command that CI calls. |
| `make leak-clocked` | Outside CI: the macro's supply current at ff_hot with the clock running and no access. |
| `make gds` | Draws the column into `build/gds/erdcell_column.gds` (part of `make build`). |
| `make picture` | Draws `doc/column.png` from the built column. |
| `make crossings` | Outside CI: each block's shortest bench at the crossings that no locked corner holds. |
| `make abutted` | Outside CI: three drawn columns side by side, with DRC, LVS, their joint extraction and a stored-1 read between two neighbours. |
| `make load-edges` | Outside CI: RWL0 and SAE of the one-column read bench against all sixteen columns. |
| `make wire-corner` | Outside CI: the pattern at ss, 1.0 V, 125 C with the drawn wire 10% heavier. |
| `make setup-hold` | Outside CI: setup and hold of every input at ss, 1.0 V, 125 C and ff, 1.32 V, -40 C, about 45 minutes on two cores. |
| `make model-runs` | Outside CI: the model bench at the five corners and at ss, 1.0 V, 125 C, into `build/model`. |
| `make march` | Outside CI: March C- on 16 words in the model at every corner of `make model-runs`, with a solid and a checkerboard background. |
| `make words64` | Outside CI: the 64-word array with the same column in the model at every corner of `make model-runs`. |
| `make logic` | The control logic's self-checking bench and its reset test in Icarus. |
| `make flow` | The control logic through the kit's stock OpenROAD flow, into `build/flow`. |
| `make plots` | Outside CI: the datasheet's plots, from their own runs and from the mismatch samples of the last `make signoff`. |
| `make mismatch` | Outside CI: the offset's mean and sigma and the read signal less four sigma at each mismatch setting of the last `make signoff`. |
| `make clock` | Outside CI: the shortest CLK high time, low time and period at ss, 1.0 V, 125 C and ff, 1.32 V, -40 C with a sequence of writes, reads and CE-low cycles, then another seeded sequence at the limits with a 10% guard band at those corners and at ss, 1.0 V, -40 C, and four mismatch samples at ss, 1.0 V, 125 C. On 6f4f550 the search took 45 minutes with each corner in its own run of two simulations (2.0 CPU hours), and the check 17 minutes (0.5 CPU hours). |
| `make clock-check` | Outside CI: the guarded check alone, on the limits of the last search. |

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It
runs the benches at the locked corners, holds each figure to the specification's
limits and ends with a verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which CI prints.

Besides `signoff`, the build uses ngspice 45 with the kit's OSDI models, Yosys
(for the control latches), KLayout's Python module `klayout.db` (for the column
layout and the rule check), Magic and netgen (which `signoff` runs for LVS and
extraction), Icarus Verilog 13 (for the model, the logic bench and the reset
test), OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2
platform (for the control logic's flow), Python 3 with NumPy and pytest, and GNU
make. The plots need matplotlib. `.ci/run` installs the Python packages
(pytest, NumPy, KLayout and matplotlib), make and time, and stops if a tool is
missing.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock. A rising edge starts a read or a write. |
| RST_N | in | Asynchronous reset of the control latches, active low. |
| CE | in | Access enable, set up before the rising edge. |
| WE | in | Write when 1, read when 0, set up before the rising edge. |
| A[3:0] | in | Word address, set up before the rising edge. |
| D[15:0] | in | Write data, set up before the rising edge. |
| Q[15:0] | out | Read data, held until the next read. Each bit drives 10 fF. |
| VREF | in | Sense reference, 0.83 x VDD through a source impedance. |
| VDD | supply | Periphery, 1.0 to 1.32 V. |
| VDDA | supply | Array, tied to VDD outside, kept apart so that each current can be measured. |
| VSS | supply | Ground. |

## Operation

While CLK is low the control latches are open, every RBL is precharged to VDD,
each reference node is charged to VREF and all wordlines are low. The write
drivers release both write bitlines, which no cell disturbs while its write
wordline is low, and each driver's data latch follows its D input. On the rising edge the latches close, the precharge and
reference switches open, WL_EN rises and the selected wordline follows. In a read,
an RBL whose cell stores 0 discharges through the read stack, and the sense
delay, started by CLK and gated by READ, pulls the global enable SAEN low. Each
column's own buffer turns SAEN into a sharp SAE for its amplifier, whose SR
latch then drives Q. In a write, WR_EN lets each write driver pull WBL or WBLB low and hold the
other high while the write wordline is high. When CLK falls, SAE falls through a short gate path rather
than the sense delay chain, the wordlines follow, and the precharge resumes once
they are low. The latches open again only after the write
wordline, WR_EN and SAE are all low, so inputs may change any time after the hold
time that follows the rising edge. The benches change every input 0.4 ns after
the rising edge, and every corner of the run above wrote and read correctly
with that timing. The setup and hold times are given below.

The macro has no feedback amplifier and no self-biased block. The StrongArm
is a clocked comparator that resets every cycle, and every bias comes from a
supply or from VREF, so no stability or start-up row applies.

## Setup and hold

Each input passes an `erdcell_indelay` into its latch, which closes when HOLD
rises after CLK. The input delay is longer than the path from CLK to HOLD at
both corners below, so every hold time is negative and every input may change
at the rising edge or later. The window in which an input must be stable lies
before the edge, and it is widest at the slow corner.

| Input | Worst setup | Worst hold |
|---|---|---|
| CE | 554 ps | -125 ps |
| WE | 594 ps | -94 ps |
| A[3:0] | 858 ps | -27 ps |
| D[15:0] | 568 ps | -57 ps |
| RST_N | 160 ps (recovery) | 411 ps (removal) |

Setup is the latest passing input edge before CLK, and hold is the earliest
passing edge after it, both between the 50% crossings at the pins. A negative
value lies on the other side of the edge. For RST_N the setup is the recovery
time (a release before CLK lets the access run normally) and the hold is the
removal time (a release after CLK leaves the cycle idle). You must release
RST_N outside that window, or with CE low, because a release inside it can
raise two wordlines in one cycle (RWL1, and RWL0 to 49% of VDD, at ss).

A run fails if any of the following is seen:
- a latch output (ADDR0, READ, WRITE or the data latch) is more than 10% of VDD away from the intended level 2.4 ns after CLK, while HOLD is high
- the selected wordline rises more than 50 ps later than with the input at the passing end of the search, or not at all
- an unselected wordline (RWL0, RWL1, WWL0 or WWL1) rises above 10% of VDD
- for D, WBL or WBLB is more than 10% of VDD away from its rail 2.4 ns after CLK, or word 0 does not hold the data once the cycle is over

The address has the longest setup because the latched address must also
cross the predecoder before WL_EN rises. An address that arrives late makes
the selected wordline late and raises the other one part of the way (RWL0
to 21% of VDD with A0 rising 434 ps before CLK at ss). The thinnest margin is
the address hold at ff, where A0 may change from 27 ps before the edge on.

`make setup-hold` runs `benches/setup_hold.py`, which moves one input edge
against CLK in `benches/setup_hold.sp` through `signoff sim` at the corners of
`benches/setup_hold.toml`. The deck contains the input delays, the
synthesised control latches, the timer, the decoder, the write driver and
drawn column of bit 0 and the row-line load fixture of the other fifteen
columns. Every input and CLK comes from a kit buffer. Each search first runs
a passing and a failing edge 2.56 ns apart, then halves the window eight
times to 10 ps. A0 stands for the four address bits and D0 for the sixteen
data bits, because each bit passes the same input delay into the same latch
and load. CE is characterised in a read and in a write, because it reaches
READ and WRITE through different gates.

The figures below come from one run of `make setup-hold` on 2026-12-26, on the
design before the column was redrawn and SAE buffered in each column, and were
not run again since: 440
simulations, 5,189 s of CPU time and 43 minutes of wall time with two
simulations at once. Every block is simulated from its schematic except the
column, which is the drawn column's capacitance-only extraction. The corners
are ss_hot_worst (ss, 1.0 V, 125 C, worst passives) and ff_cold_best (ff,
1.32 V, -40 C, best passives).

| Input | Edge | Setup, ss | Hold, ss | Setup, ff | Hold, ff |
|---|---|---|---|---|---|
| CE, read | rise | 554 ps | -374 ps | 157 ps | -127 ps |
| CE, read | fall | 438 ps | -418 ps | 135 ps | -125 ps |
| CE, write | rise | 534 ps | -364 ps | 157 ps | -127 ps |
| CE, write | fall | 448 ps | -428 ps | 135 ps | -125 ps |
| WE | rise | 594 ps | -364 ps | 177 ps | -127 ps |
| WE | fall | 528 ps | -338 ps | 145 ps | -94 ps |
| A0 | rise | 634 ps | -93 ps | 187 ps | -27 ps |
| A0 | fall | 858 ps | -258 ps | 245 ps | -65 ps |
| D0 | rise | 165 ps | -155 ps | 66 ps | -57 ps |
| D0 | fall | 568 ps | -558 ps | 175 ps | -165 ps |
| RST_N | rise | 160 ps | 411 ps | 14 ps | 154 ps |

The script writes this table with the check that bounded each figure to
`build/setup_hold/table.md`, and each search's steps to its own `steps.txt`.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file. `erdcell_core.sp` is typed out by `make_core.py`. |
| `rtl/` | The control latches and the real-number model in SystemVerilog, the latches' Yosys script and the script that types the synthesised netlist into SPICE. |
| `layout/` | The SG13G2 rule and layer map, the parameterised transistor, contact, via and tap cells, the bitcell and amplifier scripts, the column script, the three-column script, the rule check and the picture script. |
| `benches/` | ngspice decks and their Python measurements, the model bench and the logic benches. `make_benches.py` types out the macro-level decks, the model's column deck and the row-line load fixture, whose wires `column_wires.py` sums from the drawn column's extraction. |
| `signoff/` | The macro's configuration, the drawn column's configuration, the locked limits and the pending list. |
| `tests/` | pytest tests, their inputs and the planted faults. |
| `model/` | The model's own runs: March C- and the 64-word array. The model itself is `rtl/erdcell_model.sv`, and its bench is `benches/model.py`. |
| `flow/` | The control logic's OpenROAD flow script, its configuration and constraints. |
| `doc/` | The datasheet and its plots, the design review table, the design failures and the picture of the drawn column. |
