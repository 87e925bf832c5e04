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

Sense amplifier offset over its stretch limit
---------------------------------------------

In the whole ``signoff run`` of the schematic, the offset bench with 30
mismatch samples found offsets up to 65.7 mV at ff_hot (1.32 V, sample 2),
57.3 mV at sf_hot and 60.1 mV at ss_cold, against the stretch limit of 25 mV.
The input pair was sized for about 6 mV sigma and is not the cause. When SAE
rises, the kickback takes both inputs about 0.6 V down and leaves the pair
little overdrive, so the cross-coupled devices (1 um by 0.13 um) decide while
the pair carries almost no current. With the mismatch of those four devices
switched off, the worst of the first five samples at ff_hot, 1.0 V, fell from
60 mV to 7 mV.

A first attempt with a longer input pair (1.5 um by 0.3 um) and longer latch
devices (NMOS 2 um by 0.3 um, PMOS 1.5 um by 0.3 um) brought the first four
samples down from 60 to 39 mV at the worst. That still misses the limit, so it
was not adopted and the rows stay pending. The read signal still clears the
offset by more than the goal of 50 mV (read_margin_mv 115.7 mV, 143.8 mV at
sf_hot, 143.9 mV at the slow corners), so no read fails from it.

The second and third attempts were judged with ten mismatch samples at ff_hot,
1.32 V, in ``signoff sim`` runs of the first cut's offset deck (schematic). On
that scale the first cut gave 65.7 mV at the worst, with a spread (sigma) of
36.6 mV. Adding a device changes the draw of every sample, so the attempts are
compared by their spread as well as by their worst sample.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst
     - Sigma
     - Decision at ss, 125 C
   * - First cut, one tail of 2 um
     - 65.7 mV
     - 36.6 mV
     - 400 ps
   * - 2a: two tail devices of 2 um in series
     - 64.2 mV
     - 29.9 mV
     -
   * - 2b: two tail devices of 0.6 um in series
     - 53.3 mV
     - 27.8 mV
     - 680 ps
   * - 3: two tail devices of 1 um in series, latch NMOS 2 um by 0.3 um,
       latch PMOS 1.5 um by 0.3 um
     - 38.2 mV
     - 17.3 mV
     - 790 ps
   * - 3b: as 3, latch NMOS 3 um by 0.45 um, latch PMOS 2 um by 0.45 um
     - 32.6 mV
     - 14.6 mV
     - 1240 ps

The decision time is from SAE to OUT1 and OUT2 split by half the supply, with
30 mV at the inputs, in a single run at ss, 1.0 V, 125 C. A weak tail alone
(attempt 2) lets X1 and X2 fall more slowly, but the latch devices still
decide while the pair is in triode, so the spread fell by a quarter at most.
The longer latch devices of attempt 3 halve the spread and cost about 0.4 ns of
decision at the slowest crossing, which the access budget holds. Still larger
devices (3b) gain only 3 mV of spread for another 0.45 ns. Attempt 3 is
adopted, because it also halves the tail's idle leakage. Its worst sample is
still over the stretch limit of 25 mV, so the offset rows stay pending with
the figures of the whole run. Its tail was later widened back to 2 um for
access time on the drawn column (see below), and the latch devices were kept.

With the drawn amplifier centred (see "Systematic offset of the drawn
amplifier"), the ``signoff run --release`` of 6f4f550 met the stretch limit at
sf, 1.0 V, 125 C (23.1 mV) and at ss, 1.0 V, -40 and 125 C (21.6 mV), and
missed it at ff, 125 C only, with 31.7 mV at 1.32 V (26.8 mV at 1.0 V).

Idle current over the budget
----------------------------

The leak bench at ff_hot gives 21.6 nA a bit against the limit of 10 (cells
3.8, periphery 17.8). A copy of the leak deck with a zero-volt source in the
supply of every block, run once at ff_hot, split the periphery's 4.55 uA as
follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Per bit
   * - 22 kit latches (erdcell_ctrl)
     - 1.32 uA
     - 5.1 nA
   * - 16 columns' precharge, read ports and sense amplifiers
     - 1.43 uA
     - 5.6 nA
   * - 16 write drivers
     - 0.81 uA
     - 3.2 nA
   * - timer
     - 0.42 uA
     - 1.7 nA
   * - decoder
     - 0.36 uA
     - 1.4 nA
   * - 22 input delays
     - 0.20 uA
     - 0.8 nA

The kit's devices leak 46 to 51 times their slow Liberty figure at ff_hot, so
the plan's periphery budget of 4 nA a bit is taken by the kit latches alone.
The first cut keeps them, and the row stays pending. Its fix needs latches of
the project's own with stacked off paths, write-driver stacks that are off on
both sides between writes, and a sense amplifier tail that is stacked while
SAE is low.

Access time on the drawn column
-------------------------------

With the drawn column extracted into every column of the macro, the pattern
at ss, 1.0 V, 125 C read every bit but took 5.76 ns against the limit of 5
(``signoff sim`` of the pattern bench, extracted). RWL crossed at 1.07 ns and
SAE at 2.34 ns, so 3.4 ns went from SAE to Q. The drawn amplifier carries 11
to 13 fF of wire on X1, X2, OUT1 and OUT2 and 5 to 7 fF on SET, RESET, LQ
and LQB, and the RBL carries 16 fF of wire against the 4 fF estimated for the
schematic. The column's own read bench at ss_cold gave 2.62 ns from SAE to a
falling Q on the extracted column, against 1.38 ns on the schematic.

Four variants of the amplifier were drawn and extracted, and the column's
read bench was run on each at ss_cold (SAE to a falling Q):

.. list-table::
   :header-rows: 1

   * - Variant
     - SAE to Q
   * - As drawn, 1 um tail stack, output PMOS at L 0.2 um
     - 2.62 ns
   * - 2 um tail stack
     - 2.29 ns
   * - 2 um tail stack, output PMOS at L 0.13 um
     - 2.03 ns
   * - As above, 0.6 um output inverter PMOS, 1.6 um SR latch PMOS, 1 um Q NMOS
     - 1.65 ns
   * - As above with every output PMOS at L 0.2 um
     - 1.87 ns

The fastest variant read at 4.64 ns in the pattern at ss, 125 C, but its
minimum-length PMOS leak about 3 nA a bit more at ff_hot, past the leakage
limit. The last variant read at 4.94 ns there, too close to the limit. The
fix keeps that variant and takes two stages out of the SAE delay chain, which
the larger stored-0 signal allows: at ss, 1.0 V, 125 C the stored 0 still
has 0.44 V at SAE and the stored 1 0.20 V (readsignal, extracted, no
mismatch). The access time and idle current of this design are in the README.

Row-line load fixture later than the macro
------------------------------------------

The one-column benches hang the other columns' load on each row line
(``benches/erdcell_rowload.sp``). With the drawn column, the fixture put RWL0
49 ps and SAE 85 ps later than all sixteen columns at ss, 1.0 V, 125 C,
against an aim of 20 ps. Three causes were found by charging each line of one
extracted column and of the fixture from a ramp:

* The fixture's wires were the kit's ``cparasitic``, which the worst passive
  corner makes 10% heavier, while the extracted column's wires are plain
  capacitors that no corner scales.
* The fixture's devices took the kit's schematic gate overlap
  (``pre_layout=1``), which the extracted devices drop.
* The readsignal deck held two write drivers instead of sixteen, so HOLD rose
  70 ps earlier, and through the HOLD driver's gate it slowed the clock
  buffer that starts WL_EN.

The fixture now has plain capacitors summed from the extraction by
``benches/column_wires.py`` (a test compares them with a fresh extraction),
extracted-layout devices, and the write drivers' gates and wire on HOLD and
WR_EN, read from the write driver's cell file. ``make load-edges`` compares
the two decks.

Run time over the CPU budget
----------------------------

The 67-cycle pattern, KLU and the shorter readsignal and offset benches were
planned to bring the whole run to 190 CPU minutes. The first ``.ci/run`` with
the drawn column summed 227 CPU minutes, and each pattern run took 23 to 28
minutes of ngspice analysis time, against 15 in the plan.

The drawn column was not the cause. Two pattern runs at tt, side by side,
took 908 s with the extracted column and 892 s on the schematic, so one drawn
column among fifteen schematic ones would have saved about 2%. The
trapezoidal method took 918 s. Every macro run spends 90% of its time
loading the device equations of about 3,000 PSP transistors, so it is
bound by memory traffic, and runs slow each other down. The first run had
eight at once, with ``make crossings`` beside them. Three 100 ns pattern runs
at once took 146 to 150 s each, against 121 s alone.

Three attempts were made on the pattern run:

#. The 67-cycle sequence, KLU and the shorter readsignal and offset benches,
   in the run above.
#. The pattern's transient step may grow to 0.3 ns between edges (0.1 ns
   before). That saved 8% at ss, 1.0 V, 125 C and made the access time
   there 41 ps longer. With four simulations at once, the whole ``.ci/run``
   summed 188.7 CPU minutes and the pattern runs took 822 to 952 s.
#. ``make signoff`` runs two simulations at once, as a 2-core machine would.
   The whole run summed 183.7 CPU minutes, within the budget, but the
   pattern runs still took 782 to 918 s, so the typical one is 18 s over
   the 900 s a run may take.

A looser ``abstol`` (1e-11 A) and ``vntol`` (10 uV) did not change the count of
Newton iterations, which stays at about 4.6 a timepoint. Fewer iterations a
timepoint is the next lever, and its cause is not known yet. The item stays
in ``signoff/pending`` with the typical run's 918 s.

The model bench, the logic benches, the flow and two more faults then added
about 7 CPU minutes. Three attempts were made to pay for them:

#. The offset search from a 64 mV window, one transient fewer. It left four
   searches without a figure and was undone (see "Offset search window").
#. The one-word read decks (readsignal and the model's column) print every
   20 ps but step up to 0.1 ns. Each run took 15 to 28% less, and the
   signals moved by 0.14 mV or less.
#. The model's amplifier deck runs 9 ns transients instead of 12 ns. Moving
   the transistor read's edge from 6 to 4 ns would have saved more, but at
   ss_cold the macro had not settled by then and read 0.13 ns slower.

The ``signoff run --release`` of 34abbe5, seven simulations at once, took
224.3 CPU minutes. On the same machine, a ``.ci/run`` of 7f37dd1 with two
simulations at once, stopped after its first two pattern runs, took 1070 s
(tt) and 1015 s (ss, -40 C) for the same decks that took 918 and 874 s in
the ``.ci/run`` of 00bd473, about 15% longer. Why those runs were slower is
not known. The whole ``.ci/run`` of 7669047 that followed, with three
simulations at once, took 186.5 CPU minutes for ``signoff run`` of the macro
(11,085 s user and 102 s system) and 187.9 in all, within the plan's 190, and
its pattern runs took 829 to 955 s. The typical pattern run (924 s) is still
over its 900 s, which stays pending.

Model's read signal against the drawn column
--------------------------------------------

The model's first cut let a stored 0 discharge RBL from the RWL mid-rail
crossing at the slope that the drawn column shows over its first 100 mV, and
took the stored 1 as VDD less VREF less the leakage. Its access times were
within 1.5% of the transistor read at the five corners, because the decision
time only follows the logarithm of the signal, but its signals were not. At
ss, 1.0 V, -40 C it gave 314 mV for the stored 0 where the drawn column has
175 mV, and at ff_hot 264 mV for the stored 1 where the column has 207 mV
(model bench, extracted column, run of 2026-12-26 05:26 UTC).

The read current only starts once the wordline is near the rail, which at the
slow corner is 270 ps after its mid-rail crossing, and the wordline, precharge
and SAE edges couple into RBL and REF unequally. The model now takes both from
the drawn column at its own corner: the coupling is what the stored 1 loses by
SAE beyond its leakage, and the read start is where the stored 0's fall at SAE
puts it at the measured slope. Its signals then equal the column's at the
sense instant, and its access times stayed within 1.3% of the transistor read
(run of 05:31 UTC).

Offset search window
--------------------

To save CPU time, the offset search once started from a 64 mV window about
VDD instead of 128 mV, since no offset of the 150 samples had exceeded 35 mV.
The window is in VREF, though, and the reference node is charged through its
switch and kicked by the amplifier, so the VREF at the flip point lies further
from VDD than the offset at SAE. In the ``signoff run --release`` at 537e049
(2026-12-26, 05:38 to 06:26 UTC), four of the 60 searches at ff_hot,
1.32 V found the flip outside the window and failed, so the sa_offset row and
the read_margin_mv goal had no figure. The 128 mV window is back.

Idle current of the column's sense enable buffers
-------------------------------------------------

The first cut of the column's own SAE buffer had a 1.5 um PMOS of L 0.2 um,
which is off while the macro idles. The leak bench at ff_hot (extracted
column, run of 2026-12-26 14:40 UTC) then gave 10.10 nA a bit, over the
limit of 10, where the design before the buffers drew 9.72. The sixteen
buffers' PMOS took about 100 nA, more than the single global driver that
they replace (8 um of L 0.3 um, about 19 nA). An off PMOS at ff, 1.32 V,
125 C leaks 15.1, 4.2, 2.4 and 1.9 nA for each micron of width at L 0.13,
0.2, 0.3 and 0.4 um (one short deck of single devices), while the SAE rise
that the same PMOS gives grows about as fast as its leakage falls.

The buffer's PMOS is now 1.5 um of L 0.3 um (3.7 nA a column), and the Q
buffer of the amplifier, which the sharp SAE no longer needs as fast, is
narrower (0.6 um NMOS) and longer (PMOS L 0.3 um). A copy of the leak deck
with these sizes gave 9.70 nA a bit, and the leak bench on the redrawn column
gave 9.70 (run of 15:06 UTC).

Slow fall of the global sense enable
------------------------------------

The timer first drove SAEN, which carries the sixteen buffers' gates, through
two 3 um NMOS in series. At ss, 1.0 V, 125 C SAEN took 321 ps from 90 to 10%
and the column's SAE followed its slope. Two 6 um NMOS in series and a 2 um
PMOS in the stage before them brought the fall to about 160 to 200 ps
(readsignal decks of the extracted column, no mismatch).

Sense enable taken at power-up
------------------------------

The one-word read decks start with ``uic``, so SAEN starts at 0 V and each
column's SAE is high for the first few picoseconds. readsignal then took its
sense instant at 0.1 ns and printed a negative stored-0 signal. Its SAE
measures now start 1 ns before the clock edge.

SAE rise in the pattern bench
-----------------------------

The pattern bench lets ngspice step up to 0.3 ns, and at the SAE edge of its
slowest read at ss, 1.0 V, 125 C the steps were 0.18 to 0.22 ns long (run of
14:10 UTC). Its 10 to 90% rise, read from those points, was 0.39 ns, where
readsignal, which prints every 20 ps and steps at most 0.1 ns, gave 0.21 ns
for the same circuit. Forcing 20 ps steps around every read's SAE would add
about a third of the pattern's time points. The pattern bench's figure is
therefore an upper bound, and the datasheet gives readsignal's as the edge.

Stored-0 signal after the sharper SAE
-------------------------------------

With the column's own buffers SAE rose earlier and sharper, and at ss,
1.0 V, -40 C its mid-rail crossing moved from 1.84 to 1.75 ns after CLK. The
stored 0 then had only 110 mV of signal at the sense instant (readsignal,
extracted column, no mismatch). The two PMOS stages of the sense delay that
time its rising edges are now 0.5 um long instead of 0.4 um, which puts SAE at
1.85 ns there. On the redrawn column with its shorter RBL the stored 0 then
had 269 mV, and the stored 1, at about 205 mV, is the smaller signal at every
corner (run of 15:06 UTC).

Via1 cuts read as one array
---------------------------

The first bitcell drawn at 5.5 um put the RBL via and the RWL via stack level
with each other, their Via1 cuts 0.22 um apart, exactly V1.b. Magic's
extraction filled the gap between them and LVS found RBL shorted to RWL. Via1
cuts of different nets are now kept 0.30 um apart.

Abutted columns joined through the well
---------------------------------------

The amplifier's n-wells run to both column edges, so abutted columns share
them. LVS of three abutted columns (``make abutted``) then found each outer
column's VDD joined to the rest only through the shared well, and its VSS only
through the substrate, because the column's VDD and VSS run along the column
and cross no edge. The three-column layout now straps VDD on Metal3 above the
array and VSS on Metal3 below the amplifiers, as the level above must, and
LVS matches.

Column wire over its goal
-------------------------

The column's configuration bounds its extracted wire at 90 fF. The first
redrawn column had 155.3 fF, and 159.9 fF once the reference dummy line was
lengthened to 70 um to match RBL's capacitance within 5%. Three attempts were
made, each checked with DRC, LVS and the REF match:

#. The reference dummy block moved from the top of the amplifier to its
   bottom, so the RBL spine in the amplifier runs 6.8 um instead of 30.6 um,
   and the dummy line shrank to 39.8 um. RBL fell from 21.9 to 17.0 fF and
   REF with it: 150.3 fF, and the amplifier 9.5 um shorter.
#. The edge supply tracks 0.20 um wide at 0.21 um from the edges, which
   leaves 0.33 um between WBL and VSS instead of 0.21 um. WBL's capacitance
   to the supplies fell from 15.0 to 9.8 fF: 144.2 fF.
#. A second VDD line on Metal2 in the amplifier, which only doubled the
   Metal4 line, was removed: 142.6 fF.

The row lines (38.1 fF), the storage nodes (32.6 fF) and the bitlines
(23.6 fF) of the bitcell as drawn already hold 94 fF, so the goal needs a
different bitcell. The goal stays in ``signoff/pending`` with its best figure.

Whole run over the CPU budget on the redrawn column
---------------------------------------------------

The ``signoff run --release`` of 24f1219 with two simulations at once took
250.2 CPU minutes, while other simulations shared the machine. A quiet one
was made on 4d320a2 (2026-12-26, 19:21 to 21:40 UTC, two at once, nothing
else running but one 27 s readsignal run, the first seconds of a stopped
pattern run and short Python checks). It took 269.9 CPU minutes (16,033 s
user and 164 s system) and 139 minutes of wall time, against the plan's 190.
Its seven pattern runs took 1160 to 1610 s of ngspice analysis time each,
155.5 minutes in all. The offset samples took about 17 s each, the readsignal
samples about 9 s and the leak run 384 s (CPU time read from ``/proc``
while the run went).

The pattern's work did not grow with the redraw. The first 160 ns of the tt
pattern deck took 8,513 Newton iterations at 1,837 time points on the column of
7669047 and 8,445 iterations at 1,850 time points on the redrawn one, and the
same CPU time side by side. The tt pattern deck of the release, with the same
7,235 time points, took 1228 s at 24f1219 (15:13 UTC) and 1575 s at 4d320a2
(19:21 UTC) on the same machine. The CPU time of a run therefore moves by a
third with the machine's state, and 7669047's 186.5 CPU minutes were made on
the same work.

Three attempts were made to cut the run's work, each counted in Newton
iterations, which do not depend on the machine:

#. Every transient of the offset search started from an operating point that
   failed its plain Newton iteration after 100 iterations and ended in gmin
   stepping, about 300 iterations in all. The timer's stages and the
   amplifier's nodes now have ``.nodeset`` guesses at their idle state, and
   the operating point takes about 40. A search at ss, 1.0 V, 125 C (sample
   2) fell from 13,534 to 10,107 iterations, and the offsets of six samples
   at ss_cold were the same to the last printed digit. Kept.
#. The offset transient ends at 9 ns instead of 12 ns, since within a
   millivolt of the flip point OUT1 and OUT2 split at most 1.4 ns after SAE.
   It saved about 6 of 214 to 239 time points a transient, because the
   settled tail takes 0.5 ns steps. Not kept.
#. The readsignal deck with its clock edge at 2.5 or 3 ns instead of 4 ns
   took 1,146 and 1,128 iterations instead of 1,158, and moved the signal by
   up to 1.05 mV; ending it at 8 ns instead of 9 ns saved 1.7%. Not kept.

The pattern runs hold 58% of the run's CPU time, and their sequence and time
step were the subject of the attempts in "Run time over the CPU budget", so
the budget is out of reach on this machine as it is now. The item stays in ``signoff/pending``.

A quiet ``signoff run --release`` of 0409d09 with two simulations at once,
on the centred amplifier, took 152.7 CPU minutes and 78 minutes of wall time,
and its pattern runs 713 to 844 s each. The tt pattern took 8559 time points
and 38,933 Newton iterations there, against 8647 and 40,123 on 9f37e22, so
the work hardly changed and the machine's state made most of the difference.
Both budget items were then met and left ``signoff/pending``.

Operating-point guesses in the model's amplifier deck
-----------------------------------------------------

The idle-state guesses of the offset deck were first put into the model's
amplifier deck as well. The planted fault ``fault_sae_chain`` removes two of
the timer's stages, and ngspice stops on a ``.nodeset`` of a node that does
not exist, so in the ``signoff run --release`` of 4d320a2 the patched model
bench had no figure and the fault was not caught. The model's amplifier deck
has no guesses again: it runs six transients a corner, so they saved little.
The patched copy's model bench at ss_cold then read 8 bits wrong, as before.
The offset deck keeps its guesses and says that they name the timer's nodes.

Systematic offset of the drawn amplifier
----------------------------------------

The first drawn amplifier decided about 30 mV off balance with no mismatch
(offset bench, extracted column: +29.9 mV at tt, +28.2 mV at ss, 1.0 V,
125 C and +35.5 mV at ff, 1.32 V, 125 C), and its schematic about -11 mV the
other way. Five causes were found, each by moving one shape or device and
running the offset bench again.

- The input pair was one ABBA strip, so X1's drains sat at the strip's ends and
  X2's in its middle, with different Metal1 and junction. This gave about
  12 mV. The pair is now two strips whose ends drain alike.
- Magic reports a device whose source and drain are one net with the net's
  whole Metal1 as its junction. The reference dummy, with source and drain on
  REF, thereby carried REF's Metal1 as extra drain area, about +9 mV. Its
  drains are now joined on Metal2 over their contacts, and the Metal1 stays
  small.
- REF rose to the dummy line on a Metal4 riser, and TAIL ran over RBL's gate
  poly. Both added coupling that the other input lacked. REF no longer uses
  Metal4, and TAIL leaves the pair on Metal2 away from RBL's gate.
- RBL crossed the dummy block on Metal2 and took 2.8 fF more than REF. It now
  crosses on Metal4, and the dummy line's length (50.6 um) sets REF's total
  within 4% of RBL's.
- On the schematic, the reference dummy was as wide as the sixteen read ports
  (2.4 um) but lacked the STI edge of their sixteen separate drains (0.18 fF,
  about 10 mV). It is now 2.52 um wide. The SR latch's SET and RESET devices
  sat between VDD's device and the output, so the amplifier's outputs saw a
  load that followed the previous read (about 3 mV). They now sit at VDD.

The offset bench with no mismatch now gives -0.2 mV at tt, +0.3 mV at ss,
1.0 V, 125 C and +1.2 mV at ff, 1.32 V, 125 C on the extracted column of
6f4f550, the same after a stored 0 and a stored 1, and +0.7, -0.8 and
+0.3 mV on the schematic.

Abutted columns' ground stubs
-----------------------------

``make abutted`` failed DRC on the column drawn at ebdb49c. The Metal2 stubs
that take each column's ground track down to the VSS strap were 0.26 um wide,
wider than the 0.20 um track, and came within the Metal2 spacing (M2.b) of
the next column's VDDA track. The stubs are now 0.20 um, as wide as the track.
The README of that commit said that the abutted check passed, which was not
true.

Offset search stopped at a floating node
----------------------------------------

With the centred amplifier, one of the 30 mismatch samples of the offset row
at ff, 1.32 V, 125 C stopped on "timestep too small" at the floating middle
node of bitcell 7's read stack, in a transient whose VREF lay within 1 mV of
the flip point. The row then had no figure. The offset deck now gives every
node a 1 TOhm shunt to ground (about 1 pA), and the same sample then flipped
at 20.27 mV, as it also did with a shorter largest time step.

Planted fault missed by the model's bitline slope
-------------------------------------------------

After the amplifier was centred, the planted fault ``fault_sae_chain`` no
longer reached its row. The model bench takes RBL's capacitance from the
stored 0's slope over the first 100 mV below the supply, and the patched
timer's early SAE kicks RBL near 150 mV, so the slope came out steep and the
capacitance (20.1 fF) less than the sixteen cells' own 22.6 fF, which the
bench refuses. The slope is now taken from 30 to 100 mV below the supply.
The patched copy's transistor read at ss_cold then returned 8 wrong bits, as
before, and the unpatched model agreed within 3.7 to 4.7% at the five
corners.

Clock limits not balanced by SAE's fall
---------------------------------------

The plan placed SAE's fall so that the shortest CLK high and low times would
come out about equal, on the view that SAE's reset sets the low time. Below
the low-time limit every counted read returned its 16 bits wrong with Q
unmoved. The clock search (``make clock`` at ss, 1.0 V, 125 C, worst
passives) gave, on the column of 21ec9e1 with SAE falling 1.17 ns after CLK,
a high-time limit of 1.33 ns and a low-time limit of 1.83 ns.

In a first attempt SAE fell 0.26 ns sooner (0.91 ns after CLK, through a
wider XF1P and XF5P, with SAE's rise held within 2 ps). The high-time limit
rose to 1.48 ns and the low-time limit stayed at 1.83 ns, because SAE's
amplifier needs a share of CLK's high time once SAE falls with CLK. The
failing trial, simulated again with the timer's nodes saved, showed the
cause. The cycle before the failing read is a write. HOLD fell 1.51 ns after
CLK, so the address latches passed the next address only after the next
rising edge, and the selected wordline rose 0.3 ns late. SAE's sizes went back.

The second attempt opens the latches sooner. IDLE now follows ACT itself
instead of ACT delayed by two inverters, because WL_EN already holds every
wordline low and WR_EN keeps a new D off the bitlines. HOLD falls 90 ps
sooner (1.30 against about 1.41 ns after CLK at ss, 125 C, typical
passives, model bench), and the low-time limit fell to 1.70 ns, with the
high-time limit at 1.33 ns (``make clock`` on 6f4f550). The two limits still differ by 0.37 ns. The wordline's own fall (to
10% of VDD 1.46 ns after CLK) and the control latches then set the low time.
