Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic.

Sense amplifier biased towards the previous read
------------------------------------------------

The first cut of ``erdcell_sense`` drove the two NAND2 gates of its SR latch
straight from the StrongArm outputs OUT1 and OUT2, each on the top device of a
NAND stack. That device only reaches ground when the other latch output is
high, so the capacitance on OUT1 and OUT2 followed the stored Q. The offset
bench at ff_hot, 1.32 V, found the decision point 80 mV above balance after a
0 and 44 mV below it after a 1.

The fix buffers OUT1 and OUT2 with two equal inverters, whose gates load both
outputs alike whatever Q holds, and moves the latch to NOR2 gates after them.
The same run then gave 0.6 mV.

Reference node unlike the bitline
---------------------------------

The reference node was first a MIM capacitor sized to the bitline. The kickback
of the input pair when SAE rises is about 0.6 V at ff_hot, 1.32 V, so a few
percent of difference between the two node capacitances leaves tens of
millivolts of differential error, and a MIM does not follow the junction
capacitance of the 16 read-port drains over the MOS corners. The reference
node now carries a dummy NMOS drain equal to those 16 drains (gate and source
at VSS) and a dummy line equal to the bitline wire, so both inputs see the same
capacitance and the same leakage at every corner.

Operating point at the cold corners
-----------------------------------

The macro-level decks first started from an operating point. At ss_cold and
fs_cold ngspice spent more than six minutes in gmin and source stepping before
the transient began. The decks now start with ``uic`` from states set by
``.ic`` (stored cells, precharged bitlines and reference nodes) or by the
pattern's own reset and writes.

Hold time of the control latches
--------------------------------

In the first full pattern run at ss_cold, 488 of the 512 counted bits were
wrong. The bench changes every input 0.4 ns after the rising edge, and the
latches were still open then: HOLD was one NAND2 with a 1 um PMOS driving the
gates of all 22 latches, so it crossed mid-rail 0.58 ns after the CLK edge, and
WE, A and D of the next cycle leaked into the write in progress. The ascending
and descending passes, which write right before a read, lost every write.

The fix widens the clock inverter and the HOLD gate (4 um PMOS), which brings
HOLD to 0.36 ns after the edge at ss_cold, and puts a starved two-stage delay
(``erdcell_indelay``) in front of every latch input. A short deck of the timer,
the latches and one delayed input at ss_cold then kept the old value for every
input change from 0.1 ns after the edge on.
