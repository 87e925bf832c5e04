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

RESULTS_TABLE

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
wordline is high. When CLK falls, SAE falls at once, the wordlines follow, and the
precharge resumes once they are low. The latches open again only after the write
wordline, WR_EN and SAE are all low, so inputs may change any time after the hold
time that follows the rising edge.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file. `erdcell_core.sp` is typed out by `make_core.py`. |
| `rtl/` | The control latches in SystemVerilog, their Yosys script and the script that types the synthesised netlist into SPICE. |
| `benches/` | ngspice decks and their Python measurements. `make_benches.py` types out the macro-level decks. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `tests/` | pytest tests and their inputs. |
| `doc/` | The design review table and the design failures. |
