# Erdcell

Erdcell is a 16-word by 16-bit 8T SRAM macro for IHP SG13G2, built from sg13_lv
devices only. It holds the register banks of an industrial motor-control chip and
is designed to read within 5 ns from 1.0 to 1.32 V and from -40 to 125 C. Each
word is one row of sixteen 8T cells. Every column has its own single-ended read
bitline (RBL) and its own StrongArm sense amplifier, which compares the RBL with a
reference node sampled from VREF. Nothing is trimmed.

```
   A[3:0] D[15:0] WE CE RST_N                   CLK
          |                                      |
 +--------v----------+       HOLD       +--------v---------+
 | erdcell_ctrl      |<-----------------| erdcell_timer    |  WL_EN, WR_EN, PCH_N, SAE
 | 22 latches, open  |  READ, WRITE     | delay chains     |-------------------------+
 | while HOLD is low |----------------->+------------------+                         |
 +--+-----------+----+                                                               |
ADDR|           | DATA                                                               |
 +--v--------+ +v--------------------+                                               |
 | erdcell_  | | erdcell_writedriver |  x16   WBL, WBLB                              |
 | decoder   | +----------+----------+                                               |
 | 4 to 16,  |            |                                                          |
 | RWL, WWL  | +----------v-------------------------------------------------+        |
 | drivers   |>| erdcell_column x16                                         |<-------+
 +-----------+ |   erdcell_bitcell x16 on RBL, WBL, WBLB (array supply VDDA)|
  RWL[15:0]    |   RBL precharge PMOS                                       |<-- VREF (0.8 x VDD)
  WWL[15:0]    |   erdcell_sense: reference node, StrongArm, SR latch,      |--> Q (10 fF)
               |   Q buffer                                                 |
               +------------------------------------------------------------+
```

## Results

The table below is the result of one whole `signoff run signoff/erdcell.toml`
of the design in this repository, on 2026-12-25. Every figure comes from the
schematic (no layout has been drawn yet, so rows that name the drawn column
were simulated on the schematic netlist). Worst is the least favourable value
over the row's corners and samples, and Where is the corner, supply,
temperature or mismatch sample that gave it. The verdict of that run was
`SIGNOFF FAIL`, because the pending list had not yet been written. The
`.ci/run` on a clean clone that followed gave the same figures to the last
digit and ended `SIGNOFF OPEN`, with every failed item in `signoff/pending`.

| Row | What | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical | checkerboard and inverse, bits read back correctly, typical corner | at least 512 bits | 512 bits | tt | met on the schematic |
| function | checkerboard and inverse, bits read back correctly, every corner | at least 512 bits | 512 bits | tt | met on the schematic |
| bit_errors | checkerboard and inverse written and read, drawn column extracted | at most 0 bits | 0 bits | tt | met on the schematic |
| access_time | clock edge to valid output driving 10 fF, drawn column extracted | at most 5 ns | 2.9026 ns | ss_cold | met on the schematic |
| bit_errors_slow_hot | checkerboard and inverse at the slow process, 1.0 V and 125 C, drawn column extracted | at most 0 bits | 0 bits | ss_cold temp=125 | met on the schematic |
| access_time_slow_hot | access time at the slow process, 1.0 V and 125 C, drawn column extracted | at most 5 ns | 3.111 ns | ss_cold temp=125 | met on the schematic |
| read_energy | supply energy of one word read | at most 5 pJ | 2.2682 pJ | tt | met on the schematic |
| low_supply | checkerboard and inverse at 0.9 V | at least 512 bits | 512 bits | tt vdd=0.9 | met on the schematic (stretch) |
| leakage | idle supply current of the macro for each bit | at most 10 nA | 21.565 nA | ff_hot | missed on the schematic |
| model_agreement | real-number model against the transistors, access time | at most 15 % | none | none | not built, not measured |
| read_signal | read bitline against reference at the sense instant, worse data value, 15 cells leaking | at least 50 mV | 181.41 mV | ff_hot vdd=1.0 sample 29 | met on the schematic |
| sa_offset | worst sense amplifier offset; the goal read_margin_mv judges it against the read signal | at most 25 mV | 65.741 mV | ff_hot vdd=1.32 sample 2 | missed on the schematic (stretch) |
| hold_snm | hold static noise margin at 1.0 V | at least 80 mV | 334.28 mV | ff_hot vdd=1.0 sample 24 | met on the schematic |
| write_margin | write margin at 1.0 V | at least 100 mV | 247.91 mV | ss_cold vdd=1.0 sample 18 | met on the schematic |
| logic_bench | self-checking bench of the control logic around the model | at most 0 | none | none | not built, not measured |
| reset_known | control logic outputs after reset, Icarus | at most 0 | none | none | not built, not measured |
| flow_setup | worst setup slack of the routed control logic, slow and fast corners, 5% derate | at least 0 ns | none | none | not built, not measured |
| flow_hold | worst hold slack of the routed control logic, slow and fast corners, 5% derate | at least 0 ns | none | none | not built, not measured |
| flow_violations | routing violations of the control logic | at most 0 | none | none | not built, not measured |
| read_signal_sf_hot | read bitline against reference at the sense instant, slow NMOS at 125 C | at least 50 mV | 201.09 mV | sf_hot sample 26 | met on the schematic |
| read_signal_slow | read bitline against reference at the sense instant, slow process at both temperatures | at least 50 mV | 203.97 mV | ss_cold temp=125 sample 26 | met on the schematic |
| sa_offset_sf_hot | worst sense amplifier offset, slow NMOS at 125 C | at most 25 mV | 57.331 mV | sf_hot sample 2 | missed on the schematic (stretch) |
| sa_offset_slow | worst sense amplifier offset, slow process at both temperatures | at most 25 mV | 60.089 mV | ss_cold temp=-40 sample 4 | missed on the schematic (stretch) |

The goals of the same run, read signal less worst offset:

| Goal | Limit | Value |
|---|---|---|
| read_margin_mv (ff_hot, 1.0 and 1.32 V) | at least 50 mV | 115.67 mV |
| read_margin_sf_hot_mv | at least 50 mV | 143.76 mV |
| read_margin_slow_mv (ss, -40 and 125 C) | at least 50 mV | 143.89 mV |

The pattern bench at each corner of that run (schematic, slowest of the 32
counted reads):

| Corner | Bits correct | Access | RWL from CLK | SAE from CLK | Read energy |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 512 | 1.66 ns | 0.55 ns | 1.19 ns | 2.27 pJ |
| tt, 0.9 V, 27 C | 512 | 3.10 ns | 1.10 ns | 2.06 ns | 1.21 pJ |
| ss, 1.0 V, -40 C | 512 | 2.90 ns | 1.05 ns | 1.83 ns | 1.47 pJ |
| ss, 1.0 V, 125 C | 512 | 3.11 ns | 1.03 ns | 2.16 ns | 1.51 pJ |
| sf, 1.0 V, 125 C | 512 | 2.58 ns | 0.81 ns | 1.84 ns | 1.59 pJ |
| fs, 1.0 V, -40 C | 512 | 2.30 ns | 0.85 ns | 1.53 ns | 1.51 pJ |
| ff, 1.32 V, 125 C | 512 | 1.44 ns | 0.41 ns | 1.10 ns | 3.13 pJ |

Each pattern run had q_edges 512 and bit_errors 0.

### Run time

An 8-cycle cut of the pattern deck took 136 s of CPU at ss_cold, which scales
to about 23 minutes for the 83 cycles, so the pattern bench has `minutes = 60`.
In the whole run above, each pattern run took 18 to 22 minutes of ngspice
analysis time (1304 s at tt, 1191 s at ss_cold), and the whole `signoff run`
took 41 minutes 51 s of wall time and 325 minutes of CPU on 8 cores. The whole
`.ci/run` of the same design on a clean clone, with an empty HOME, took
49 minutes (2937 s) on the same 8-core machine and ended `SIGNOFF OPEN`. That
is over the specification's aim of 30 minutes and the plan's budget of 45, and
stands in `signoff/pending`. Seven pattern runs take seven cores for about
20 minutes while the 600 short runs of the mismatch rows queue behind them.

## Use

You need the tools listed under Tools on the path and `PDK_ROOT` pointing at the
kit folder that holds `ihp-sg13g2`.

| Command | What it does |
|---|---|
| `make` | Builds everything from source (the control latches through Yosys, the typed-out netlists and decks) and runs the pattern bench at the typical corner, printing its figures. |
| `make test` | Runs the pytest tests, then `signoff run` whole on every configuration in `signoff/`. This is the test command that CI calls. |
| `make leak-clocked` | Outside CI: the macro's supply current at ff_hot with the clock running and no access. |

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It
runs the benches at the locked corners, holds each figure to the specification's
limits and ends with a verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which CI prints.

Besides `signoff`, the build uses ngspice 45 with the kit's OSDI models, Yosys
(for the control latches), Python 3 with NumPy and pytest, and GNU make.
`.ci/run` installs the Python packages and make.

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
| VREF | in | Sense reference, 0.8 x VDD through a source impedance. |
| VDD | supply | Periphery, 1.0 to 1.32 V. |
| VDDA | supply | Array, tied to VDD outside, kept apart so that each current can be measured. |
| VSS | supply | Ground. |

## Operation

While CLK is low the control latches are open, every RBL is precharged to VDD,
each reference node is charged to VREF, all wordlines are low and both write
bitlines are held high. On the rising edge the latches close, the precharge and
reference switches open, WL_EN rises and the selected wordline follows. In a read,
an RBL whose cell stores 0 discharges through the read stack, and the SAE chain,
started by CLK and gated by READ, fires every amplifier. Its SR latch then drives
Q. In a write, WR_EN lets each write driver pull WBL or WBLB low while the write
wordline is high. When CLK falls, SAE falls through a short gate path rather
than the sense delay chain, the wordlines follow, and the precharge resumes once
they are low. In the pattern run at ss, 1.0 V, 125 C of the CI run above
(schematic), SAE fell 0.58 ns and the read wordline 1.05 ns after CLK. The latches open again only after the write
wordline, WR_EN and SAE are all low, so inputs may change any time after the hold
time that follows the rising edge. The benches change every input 0.4 ns after
the rising edge, and every corner of the run above wrote and read correctly
with that timing. Setup and hold times are not characterised yet and will be
given in the datasheet.

The macro has no feedback amplifier and no self-biased block. The StrongArm
is a clocked comparator that resets every cycle, and every bias comes from a
supply or from VREF, so no stability or start-up row applies.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file. `erdcell_core.sp` is typed out by `make_core.py`. |
| `rtl/` | The control latches in SystemVerilog, their Yosys script and the script that types the synthesised netlist into SPICE. |
| `benches/` | ngspice decks and their Python measurements. `make_benches.py` types out the macro-level decks. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `tests/` | pytest tests and their inputs. |
| `doc/` | The design review table and the design failures. |
