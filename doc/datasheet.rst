Erdcell 16 x 16 SRAM macro
==========================

Erdcell is a 16-word by 16-bit static memory for IHP SG13G2, built from the
kit's sg13_lv devices only. It is meant for small register banks that must be
read within 5 ns of the clock edge from 1.0 to 1.32 V and from -40 to 125 C.
Each bit is an 8T cell with a decoupled read port. Every column has its own
single-ended read bitline (RBL) and its own StrongArm sense amplifier, which
compares the RBL with a reference node sampled from the VREF pin. Nothing is
trimmed, and every figure below is judged with the process corners and, where
matching matters, with mismatch.

Figures name the run that made them and say what was simulated. In every
macro-level run the sixteen columns are the drawn column's capacitance-only
extraction and every other block is simulated from its schematic. The hold and
write benches simulate the bitcell's schematic. Model figures come from the
real-number model ``rtl/erdcell_model.sv`` with parameters taken from block
simulations at the same corner.

Block diagram
-------------

::

   A[3:0] WE CE RST_N        D[15:0]              CLK
      |                         |                   |
   +--v---------------+         |          +--------v---------+
   | control latches  |<--------+----------| timer            |
   | (6 kit latches,  |  HOLD   |          | WL_EN, WR_EN,    |
   |  open while HOLD |-------->|--------->| PCH_N, SAEN, HOLD|
   |  is low)         |READ,WRITE          +--------+---------+
   +--+---------------+         |                   |
   ADDR|             +----------v-----------+       |
   +---v-------+     | 16 write drivers     |       |
   | decoder   |     | (data latch, WBL and |       |
   | 16 RWL,   |     |  WBLB drive)         |       |
   | 16 WWL    |     +----------+-----------+       |
   +---+-------+     +----------v-----------------------------+
       |------------>| 16 columns (drawn): 16 cells on RBL,    |<-- VREF
                     | precharge, reference node, StrongArm,   |
                     | SR latch and output driver              |--> Q[15:0]
                     +-----------------------------------------+

Each input passes a short delay cell before its latch. The timer starts every
cycle from the rising edge of CLK and makes the precharge, wordline, write and
sense enables, and HOLD, which closes the latches.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - CLK
     - in
     - Clock. Each rising edge executes the access that CE, WE, A and D set up
       in the cycle before it.
   * - RST_N
     - in
     - Asynchronous reset of the control latches, active low. It clears
       neither the array nor Q. Change it only while CLK is low, as below.
   * - CE
     - in
     - Access enable. With CE low the edge does nothing and Q holds.
   * - WE
     - in
     - Write when 1, read when 0.
   * - A[3:0]
     - in
     - Word address.
   * - D[15:0]
     - in
     - Write data.
   * - Q[15:0]
     - out
     - Read data, held from one read to the next. Writes and idle cycles leave
       it unchanged. Each bit drives 10 fF.
   * - VREF
     - analog in
     - Sense reference, 0.83 x VDD.
   * - VDD
     - supply
     - Periphery and amplifiers.
   * - VDDA
     - supply
     - Array cells. Tie it to VDD at the macro's top level. The drawn column
       keeps the two apart, and each column's VDD, VDDA and VSS must be
       strapped across the columns at the top level.
   * - VSS
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - VDD and VDDA
     - 1.0 to 1.32 V
     - 1.2 V typical; 0.9 V read and wrote correctly at tt
   * - VREF
     - 0.83 x VDD
     - the only value simulated
   * - VREF source
     - 1 kOhm or less
     - the macro holds a 10 um by 10 um MIM capacitor on VREF
   * - Junction temperature
     - -40 to 125 C
     -
   * - Clock
     - 10 ns period, 5 ns high
     - the clock of every bench but ``make clock``; see the clock limits
       below
   * - Q load
     - 10 fF each
     -
   * - Input edges
     - about 0.1 ns
     - the benches drive every input through a kit buffer

The clock limits come from ``make clock`` on the design of 6f4f550
(2026-12-27, 06:00 to 06:42 UTC, column extracted, no mismatch), at ss,
1.0 V, 125 C and at ff, 1.32 V, -40 C with the worst and best passives. The
search sequence writes four words, each with both data values before it is
read, reads a stored 0
in every column whose previous read returned 1 just after a write of ones to
another word, and reads twice after three CE-low cycles, with every Q bit
toggling in each counted read. It bisects the CLK high time with the low
time held at 3 ns (2 ns at ff), then the low time the same way, to 40 ps,
and then the period at the duty cycle of the two limits. A trial passes when
every counted read returns every bit after its own SAE, before the next
rising edge.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Limit, between 50% crossings at the CLK pin
     - ss, 1.0 V, 125 C
     - ff, 1.32 V, -40 C
   * - CLK high time, found
     - 1.328 ns
     - 0.532 ns
   * - CLK low time, found
     - 1.703 ns
     - 0.598 ns
   * - Period, found
     - 3.069 ns
     - 1.131 ns
   * - CLK high time, with 10% guard band
     - 1.461 ns
     - 0.585 ns
   * - CLK low time, with 10% guard band
     - 1.873 ns
     - 0.658 ns
   * - Period, with 10% guard band
     - 3.376 ns
     - 1.244 ns

Use the guarded figures. The period must also be at least the guarded high
and low times together, so at ss, 1.0 V, 125 C a 3.38 ns period needs a duty
cycle of 43 to 45%, a 50% duty cycle needs 3.75 ns or more, and a 5 ns period
holds from 29 to 62% duty. At ff, 1.32 V, -40 C a 5 ns period holds from 12
to 87%. The bench's 10 ns clock holds from 15 to 81% at the slow corner.

Below the high-time limit the amplifier has not decided when SAE falls with
CLK, so Q keeps the previous read. Below the low-time limit the control
latches, which open when HOLD falls about 1.3 ns after CLK falls at ss,
125 C, pass the next address too late and the next read returns its 16 bits
wrong. Below the period limit the slowest read is not valid by the next
rising edge. A faster SAE fall only raises the high-time limit (design
failures, "Clock limits not balanced by SAE's fall").

The guarded limits were then checked with another sequence, 32 cycles of
seeded random writes, reads and CE-low cycles (seed 20261227) with every Q bit
toggling in each of its 15 counted reads, at the guarded high time, low time
and period together (``make clock-check`` on 6f4f550, 06:43 to 07:00 UTC).

.. list-table::
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - Corner
     - Mismatch
     - High
     - Low
     - Period
     - Bits right
   * - ss, 1.0 V, 125 C
     - none
     - 1.48 ns
     - 1.89 ns
     - 3.37 ns
     - 240 of 240
   * - ss, 1.0 V, 125 C
     - 4 samples
     - 1.48 ns
     - 1.90 ns
     - 3.37 ns
     - 960 of 960
   * - ss, 1.0 V, -40 C
     - none
     - 1.48 ns
     - 1.89 ns
     - 3.37 ns
     - 240 of 240
   * - ff, 1.32 V, -40 C
     - none
     - 0.58 ns
     - 0.66 ns
     - 1.24 ns
     - 240 of 240

Each time is measured at the CLK pin. The check at ss, -40 C uses the limits
found at ss, 125 C. The mismatch samples vary every device of the macro.

The pattern and every other macro-level bench run a 10 ns period with 5 ns
high. The model schedules each Q change from the previous one and keeps the
pattern's 10 ns schedule, so it does not cover a clock shorter than the
access time, the CLK high and low limits or mismatch.

Operation
---------

While CLK is low the control latches and the write drivers' data latches are
open, every RBL is precharged to VDD, each reference node is charged to VREF,
and every wordline is low. Set CE, WE, A and D during this time. On the rising
edge the timer raises HOLD, which closes the latches, turns the precharge and
reference switches off and raises the selected wordline.

In a read, an RBL whose cell stores 0 discharges through the read stack, and
the RBL of a stored 1 stays near VDD. The timer's sense delay, gated by READ,
pulls the global enable SAEN low at a fixed delay after the edge, and each
column's own buffer turns it into a sharp SAE for its amplifier. Each amplifier
compares its RBL with its reference node, and its SR latch drives Q. In a write, each write driver pulls WBL or WBLB
low while the write wordline is high. When CLK falls, SAE and the wordlines
fall, the precharge resumes, and HOLD falls once the write enable and SAE
are low, which opens the latches for the next cycle. The wordlines may still
be falling then, but the wordline enable already holds them low whatever
address the latches pass.

The inputs of cycle n may therefore change as soon as the hold time after
edge n-1 has passed, and must be stable for the setup time before edge n.
The benches change every input 0.4 ns after the rising edge.

::

              edge n-1                  edge n
   CLK     ___/""""""""""\______________/""""""""""\________
   CE WE   ====X====================== cycle n ======X=======
   A D          |<- hold                  setup ->|
   HOLD    ____/""""""""""""""\_________/"""""""""""""\_____
   Q       ===== read n-1 ==========================X= read n
                                        |<- access ->|

Assert and release RST_N only while CLK is low, after HOLD has fallen
(by 6.8 ns after the rising edge at the slowest corner with a 5 ns high time) and at least the recovery
time below before the next rising edge. RST_N has no input delay cell, so a
release just after a rising edge meets the control latches' removal time with
little room, and a release inside the recovery and removal window raised two
wordlines in one cycle at ss. A reset during an access leaves that access
undefined, and the model does not reproduce it.

Q is not reset. Before the first read it holds whichever state the output
latch powered up in. The model starts it at 0.

Setup and hold times
--------------------

Each input passes a delay cell into its latch, which closes when HOLD rises
after CLK. The delay cell is slower than the path from CLK to HOLD, so every
hold time is negative and an input may change at the rising edge or later. The
window in which an input must be stable lies before the edge. The times below
are the worst of both input edges, between 50% crossings at the pins, from
``make setup-hold``, run on 2026-12-26 (transistors, schematic blocks with one drawn column
extracted and the other columns' row-line load, no mismatch) on the design
before the column was redrawn. The input delays, the latches and the path
that raises HOLD are unchanged since, and the run was not repeated. A
negative value lies on the other side of the edge.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Input
     - Setup, ss, 1.0 V, 125 C
     - Hold, ss, 1.0 V, 125 C
     - Setup, ff, 1.32 V, -40 C
     - Hold, ff, 1.32 V, -40 C
   * - CE
     - 554 ps
     - -364 ps
     - 157 ps
     - -125 ps
   * - WE
     - 594 ps
     - -338 ps
     - 177 ps
     - -94 ps
   * - A[3:0]
     - 858 ps
     - -93 ps
     - 245 ps
     - -27 ps
   * - D[15:0]
     - 568 ps
     - -155 ps
     - 175 ps
     - -57 ps
   * - RST_N
     - 160 ps recovery
     - 411 ps removal
     - 14 ps recovery
     - 154 ps removal

The slow corner is ss with worst passives and the fast corner ff with best
passives. A0 stands for the four address bits and D0 for the sixteen data bits,
because each bit passes the same delay cell into the same latch and load. An
input fails when its latch holds the wrong value 2.4 ns after CLK, when the
selected wordline rises more than 50 ps later than with an early input, when an
unselected wordline rises above 10% of VDD, or, for D, when the write bitlines
or the written word are wrong. The address needs the longest setup, because the
decoder must settle before the wordline enable. A falling input is slower than
a rising one through the delay cell's starved pull-up, so it sets most setup
times.

Access time, read energy and idle current
-----------------------------------------

The pattern bench writes the checkerboard, then reads each word and writes its
inverse ascending, and reads the inverse descending, 32 counted reads with
every Q bit toggling. The figures below come from the ``signoff run --release``
named in the README (6f4f550, 2026-12-27, 06:02 to 06:48 UTC). Every corner
read all 512 counted bits correctly.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Access time
     - Read energy
     - Idle current a bit
     - Model access time
   * - tt, 1.2 V, 27 C
     - 1.68 ns
     - 2.99 pJ
     - 0.070 nA
     - 1.62 ns
   * - tt, 0.9 V, 27 C
     - 3.26 ns
     - 1.60 pJ
     - not run
     - not run
   * - ss, 1.0 V, -40 C
     - 2.97 ns
     - 1.93 pJ
     - 0.006 nA
     - 2.85 ns
   * - ss, 1.0 V, 125 C
     - 3.14 ns
     - 2.01 pJ
     - not run
     - 3.01 ns
   * - sf, 1.0 V, 125 C
     - 2.64 ns
     - 2.09 pJ
     - 2.04 nA
     - 2.53 ns
   * - fs, 1.0 V, -40 C
     - 2.36 ns
     - 1.99 pJ
     - 0.018 nA
     - 2.26 ns
   * - ff, 1.32 V, 125 C
     - 1.42 ns
     - 4.01 pJ
     - 9.70 nA
     - 1.36 ns

The specification's limits are 5 ns for the access time, 5 pJ for the read
energy at tt and 10 nA a bit of idle current at ff, 125 C. The read energy
exceeds 5 pJ at ff, 1.32 V, 125 C, where the specification does not judge it.
The idle current at ff_hot and the model's access times at the five corners
are from the same run, and the model at ss, 1.0 V, 125 C from one model bench
run on the same commit. The idle current at the other corners is from the
leak runs of ``make plots`` on the column before the amplifier was centred
(2026-12-26, 15:22 to 15:40 UTC), not run again.

The access time is from CLK crossing half the supply to the last Q bit of the
slowest read within 10% of its rail, with Q on 10 fF. The read energy is the
charge that VDD and VDDA deliver over one read cycle times VDD, averaged over
the 32 counted reads of the pattern. The idle current is the macro's whole
supply current, VDD, VDDA and VREF, divided by its 256 bits, with CLK, CE, WE,
A[3:0] and D[15:0] parked low, RST_N high, and the worse of two stored patterns
(all zeros and the checkerboard). With the inputs parked high the idle current
at ff, 1.32 V, 125 C exceeds the specification's 10 nA a bit, so park them low
while the macro is idle.

.. image:: idle.png

The idle current rises about tenfold every 60 C. It stays near 2 nA a bit or
less at every locked corner but ff_hot, where the macro draws 9.70 nA a bit,
2.24 nA of it in the cells (VDDA). The other corners gave 0.070 nA a bit at tt,
0.006 at ss_cold, 2.04 at sf_hot and 0.018 at fs_cold (``make plots``, leak
bench with the column extracted, no mismatch). The plot is the leak bench at
ff, 1.32 V, from -40 to 125 C, from the same ``make plots`` on the column
before the amplifier was centred.

.. image:: access.png

The access time against supply at the typical process, from the model bench at
nine points (``make plots`` of 2026-12-26, on the redrawn column before the
amplifier was centred and VREF moved to 0.83 VDD). The solid lines are the
transistor read of the whole macro and the dashed ones the model, which agree
within 4.8% at every point. The access time grows by about 1 ns from 1.32 to
1.0 V and only by 0.2 to 0.3 ns from -40 to 125 C, because it is set by the
gate delays of the timer and the amplifier rather than by the cell's current.

Sense enable
------------

Each column's SAE buffer drives its own amplifier over a few microns, so SAE
is an edge rather than a ramp. The readsignal bench, which prints every
20 ps, gives the 10 to 90% rise of column 0's SAE as 0.242 ns at ss, 1.0 V,
125 C and 0.195 ns at ss, 1.0 V, -40 C (extracted column, no mismatch, run of
2026-12-26 15:06 UTC, whose SAE path is unchanged since). The pattern bench
prints the same rise for its slowest read, but its time step at that edge is
up to 0.2 ns, so its figures (0.19 to 0.34 ns over the corners of the
release run) are upper bounds. SAE crosses mid-rail 0.85 to 1.87 ns after
CLK, and reaches VDD long before CLK falls at every corner.

SAE ends when CLK falls. In the release run's pattern it falls 0.48 to
1.26 ns after CLK falls, 1.20 ns at ss, 1.0 V, 125 C, and RWL crosses
mid-rail 1.10 ns after CLK falls there (model bench, typical passives). The
control latches open when HOLD falls, 1.30 ns after CLK falls at ss, 1.0 V,
125 C (model bench), once WR_EN and SAE are low. A shorter CLK high time leaves the
amplifier too little time after SAE rises, and a shorter low time opens the
latches too late for the next address, which the clock limits above give.

VREF
----

VREF must be 0.83 x VDD. Each column samples it onto its reference node through
a switch that closes with the precharge, so VREF only restores the reference
nodes after each read. While idle, the pin carries 0.3 to 0.5 nA (0.0012 to
0.0019 nA a bit) at every corner of the leak runs above. The current that VREF supplies during reads was
not measured. The benches feed VREF from a source through 1 kOhm, and the macro
decouples it with its own 10 um by 10 um MIM capacitor, so use a source of
1 kOhm or less.

The fraction sets the balance between the two data values. A stored 1 leaves
RBL at VDD, so its signal is about (1 - 0.83) VDD and hardly spreads over the
samples. A stored 0's signal is how far RBL has fallen below the reference by
SAE, which follows the cell's read current and spreads widely at the slow
process and -40 C. The readsignal bench gave the signals below, 30 mismatch
samples at each setting with the column extracted and the centred amplifier,
at 0.8 VDD (commit 2c2d44a, ``signoff sim``) and at 0.83 VDD (the
``signoff run --release`` of 6f4f550).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting
     - Stored 1, 0.8 VDD
     - Stored 0, 0.8 VDD
     - Stored 1, 0.83 VDD
     - Stored 0, 0.83 VDD
   * - ff, 1.0 V, 125 C
     - 204.0 mV
     - 481.6 mV
     - 173.8 mV
     - 524.4 mV
   * - ff, 1.32 V, 125 C
     - 267.8 mV
     - 724.9 mV
     - 227.8 mV
     - 784.5 mV
   * - sf, 1.0 V, 125 C
     - 206.3 mV
     - 347.3 mV
     - 176.1 mV
     - 386.1 mV
   * - ss, 1.0 V, -40 C
     - 210.8 mV
     - 183.7 mV
     - 180.7 mV
     - 202.8 mV
   * - ss, 1.0 V, 125 C
     - 207.9 mV
     - 308.8 mV
     - 177.7 mV
     - 342.5 mV

Each figure is the weakest of the 30 samples. A change to any netlist draws
other samples, because ngspice draws each device's mismatch in turn, so the
two columns do not hold the same draws. The stored 0 at ss, 1.0 V, -40 C has
a median of 237 mV and a sigma of 37 mV at 0.8 VDD, and another draw of 30
samples there (commit 21ec9e1) reached down to 135.9 mV, while the stored 1
spreads by 0.3 mV sigma. On the rows' own draw the worst margin
would peak at a fraction near 0.806, but a weak stored 0 as in the second draw
would then leave about 122 mV beyond the worst offset. At 0.83 VDD the
stored 1 at ff, 1.0 V, 125 C and that weakest stored 0 both keep about
142 to 147 mV beyond the worst offset of their setting. The sense instant was
left where it was, so the margin won by centring the amplifier stays margin.

Margins with mismatch
---------------------

The read and offset rows run 30 mismatch samples at each of their corners and
supplies, and the hold and write rows 30 samples at each of the five corners
at 1.0 V, all in the ``signoff run --release`` of 6f4f550 (2026-12-27, 06:02
to 06:48 UTC). The read signal is the RBL less the reference node at the SAE
crossing, for the worse data value with 15 cells leaking against it. The
offset is the input at which the amplifier's decision flips, searched to 1 mV
after either previous Q.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 32

   * - Figure
     - Limit
     - Worst
     - Where
   * - Read signal, ff, 125 C, 1.0 and 1.32 V
     - 50 mV
     - 173.8 mV
     - 1.0 V, sample 4
   * - Read signal, sf, 1.0 V, 125 C
     - 50 mV
     - 176.1 mV
     - sample 6
   * - Read signal, ss, 1.0 V, -40 and 125 C
     - 50 mV
     - 177.7 mV
     - 125 C, sample 6
   * - Offset, ff, 125 C (stretch)
     - 25 mV
     - 31.7 mV, missed
     - 1.32 V, sample 3
   * - Offset, sf, 1.0 V, 125 C (stretch)
     - 25 mV
     - 23.1 mV
     - sample 3
   * - Offset, ss, 1.0 V, -40 and 125 C (stretch)
     - 25 mV
     - 21.6 mV
     - 125 C, sample 3
   * - Read signal less offset, ff
     - 50 mV
     - 142.2 mV
     -
   * - Read signal less offset, sf
     - 50 mV
     - 153.0 mV
     -
   * - Read signal less offset, ss
     - 50 mV
     - 156.1 mV
     -
   * - Hold static noise margin, 1.0 V
     - 80 mV
     - 306.2 mV
     - ff_hot, sample 6
   * - Write margin, 1.0 V
     - 100 mV
     - 260.4 mV
     - ss_cold, sample 10

The offset meets its stretch limit of 25 mV at sf and ss and misses it at ff,
125 C (26.8 mV at 1.0 V, 31.7 mV at 1.32 V). The read signal covers the worst
offset with at least 142 mV to spare, against the specification's 50 mV. The
stored 1, whose signal is VDD less VREF, is the smaller signal at every
setting of this run.

The offset samples of the same run have the mean and spread below
(``make mismatch``, signed offset of each sample). The last column is the
weakest read signal less the mean offset and four sigma, a figure of the
spread and not a row.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting
     - Mean offset
     - Sigma
     - Weakest signal
     - Signal less mean and 4 sigma
   * - ff, 1.0 V, 125 C
     - 2.1 mV
     - 12.1 mV
     - 173.8 mV
     - 123.3 mV
   * - ff, 1.32 V, 125 C
     - 2.3 mV
     - 13.4 mV
     - 227.8 mV
     - 171.9 mV
   * - sf, 1.0 V, 125 C
     - 1.8 mV
     - 11.0 mV
     - 176.1 mV
     - 130.3 mV
   * - ss, 1.0 V, -40 C
     - 0.6 mV
     - 9.7 mV
     - 180.7 mV
     - 141.1 mV
   * - ss, 1.0 V, 125 C
     - 1.8 mV
     - 10.6 mV
     - 177.7 mV
     - 133.4 mV

The mean offset is within 2.3 mV of zero at every setting, so the spread of
9.7 to 13.4 mV sigma, from the input pair and the latch devices, is now most
of the worst offset. Before the amplifier was centred the mean was 21 to
36 mV (``signoff run --release`` of aca3f86). The plot below shows the
samples of that earlier run.

.. image:: samples.png

.. image:: butterfly.png

The butterfly is the hold bench's two half-cell transfer curves at tt, 1.0 V,
without mismatch (``make plots``), whose static noise margin is 417 mV.

The drawn column
----------------

.. image:: column.png

The column holds the sixteen cells and, below them, the RBL precharge, the
reference node, the SAE buffer and the sense amplifier with its output stage,
all within the bitcell's width. It is 5.525 um wide and 100.69 um tall
(556.4 um2 by LVS), so sixteen abutted columns span 88.4 um, 34.8 um2 a bit. The
bitcell is 5.525 um by 3.54 um (19.56 um2) and the amplifier slice 43.27 um
tall. RBL, WBL and WBLB run on Metal2, VSS and VDDA on Metal2 at the column
edges and VDD on Metal4 over the array, and the row lines cross on Metal3 from
edge to edge. The kit's DRC and LVS (Magic and netgen) pass on it, and its
capacitance-only extraction is what every macro-level run simulates.

The amplifier's two input half-circuits are drawn as mirror images. The input
pair is two strips about the column's centre, so X1 and X2 drain from equal
strip ends, and the reference node's dummy drains (2.52 um, source and drain
on REF) are joined on Metal2 so that REF keeps little Metal1. RBL crosses the
dummy block on Metal4, and a 50.6 um dummy line folded between VSS shields
above the devices brings REF to 17.78 fF against RBL's 18.43 fF. The
extraction holds 145.6 fF of wire. X1, X2, OUT1 and OUT2 carry 2.24, 2.03,
2.69 and 2.66 fF, and the local SAE 4.01 fF.

The table gives what the extraction couples to RBL and to REF, before the
input half-circuits were drawn as mirror images (the column of aca3f86) and
now. The rest of each node's capacitance is to VSS, VDD, VDDA and the cells.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Net
     - RBL before
     - REF before
     - RBL now
     - REF now
   * - PCH_N
     - 0.120 fF
     - 0.318 fF
     - 0.119 fF
     - 0.168 fF
   * - SAE
     - 0.088 fF
     - 0.177 fF
     - 0.073 fF
     - 0.081 fF
   * - SAEN
     - 0
     - 0.040 fF
     - 0
     - 0
   * - X1
     - 0.078 fF
     - 0.164 fF
     - 0.073 fF
     - 0.181 fF
   * - X2
     - 0.005 fF
     - 0.099 fF
     - 0.014 fF
     - 0.109 fF
   * - TAIL
     - 0.188 fF
     - 0.101 fF
     - 0.165 fF
     - 0.147 fF
   * - T1
     - 0.014 fF
     - 0.012 fF
     - 0.016 fF
     - 0.015 fF
   * - OUT1
     - 0.004 fF
     - 0.046 fF
     - 0.002 fF
     - 0.002 fF
   * - OUT2
     - 0.001 fF
     - 0.031 fF
     - 0
     - 0.006 fF
   * - VREF
     - 0.037 fF
     - 0.044 fF
     - 0.046 fF
     - 0.210 fF
   * - Total
     - 16.96 fF
     - 16.94 fF
     - 18.43 fF
     - 17.78 fF

REF still couples more than RBL to X1, X2 and PCH_N, because its switch and
dummy sit beside the pair on one side only. The dummy line's length was set
so that the offset bench with no mismatch flips within 2 mV of balance at tt,
at ss, 1.0 V, 125 C and at ff, 1.32 V, 125 C, which leaves REF 3.5% below
RBL. The design failures give the five asymmetries that the first drawn
amplifier had, and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Offset, no mismatch
     - tt
     - ss, 1.0 V, 125 C
     - ff, 1.32 V, 125 C
   * - Extracted column, before (aca3f86)
     - +29.9 mV
     - +28.2 mV
     - +35.5 mV
   * - Schematic, before
     - -11.7 mV
     - -10.6 mV
     - -12.0 mV
   * - Extracted column, now (6f4f550)
     - -0.2 mV
     - +0.3 mV
     - +1.2 mV
   * - Schematic, now (6f4f550)
     - +0.7 mV
     - -0.8 mV
     - +0.3 mV

Each figure is the offset bench's worse flip point after a stored 0 and after
a stored 1, with VREF searched to 1 mV, so each carries about 0.5 mV of
resolution. Now both flip points agree within that resolution.

VSS, VDDA and VDD reach the column's top and bottom edges but cross no column
edge, and abutted amplifiers share their n-wells, so the macro's top level
must strap VDD and VSS across the columns and tie VDDA to VDD. Three abutted
columns with such straps (``make abutted`` on the column of 29c081f) passed
DRC and LVS, the middle RBL coupled 0.020 fF to each neighbour's RBL, and a
stored 1 read 207.45 mV between two neighbours reading 0 against 208.46 mV
between two reading 1 (ss, 1.0 V, 125 C, extracted, no mismatch, VREF then at
0.8 VDD).

The model and the 64-word prediction
------------------------------------

The real-number model ``rtl/erdcell_model.sv`` has the macro's ports and holds
the array, the control RTL, the input delays, HOLD and the data latches. It
times each read from the clock edge: SAE at the timer's delay, the RBL fall of
a stored 0 from the read current and the RBL capacitance, the leakage of the
other cells of the column, the coupling of the row-line edges, the kickback
residue, the StrongArm's decision time t0 + tau ln(VDD / 2 / dV) and the output
stage. A bit whose signal at SAE is below the amplifier's worst offset (32 mV,
from the offset rows' mismatch samples on the centred amplifier) reads wrong.

The model bench (``benches/model.py``) takes the model's parameters at each
corner from the timer, decoder and two drawn columns with the other columns'
load, one bitcell and the amplifier in its column, runs the pattern of the
pattern bench in the model, and reads the pattern's slowest read once on the
whole macro as the reference.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Model
     - Transistor read
     - Difference
   * - tt, 1.2 V, 27 C
     - 1.616 ns
     - 1.685 ns
     - 4.10%
   * - ss, 1.0 V, -40 C
     - 2.848 ns
     - 2.981 ns
     - 4.45%
   * - sf, 1.0 V, 125 C
     - 2.534 ns
     - 2.638 ns
     - 3.95%
   * - fs, 1.0 V, -40 C
     - 2.258 ns
     - 2.369 ns
     - 4.68%
   * - ff, 1.32 V, 125 C
     - 1.365 ns
     - 1.420 ns
     - 3.89%

The table is the model bench in the ``signoff run --release`` of 6f4f550
(2026-12-27, 06:02 to 06:48 UTC), against the specification's 15%. The
transistor read is one read of the whole macro with the drawn column
extracted. The model reads 3 to 5% early at every corner. Part of that is
its sense instant, which it takes from the one-column deck with the other
columns' load, 30 to 60 ps earlier than the whole macro's.

``make march`` runs March C- (w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0;
r0) on the 16 words in the model at the five corners and at ss, 1.0 V, 125 C,
once with all-0 and all-1 words and once with the checkerboard and its
inverse. All 80 reads of each run returned every bit, with the same slowest
access as the pattern (model, parameters from the model bench runs of
2026-12-26 15:14 to 15:21 UTC on the redrawn column, before the amplifier was
centred and VREF moved to 0.83 VDD, not run again).

``make words64`` puts the same column into a 64-word array in the model: 63
cells leak on an RBL with 48 more cells' capacitance, read with the 16-word
timer. It reads a stored 1 against 63 stored 0s and the reverse, and runs March
C- on 64 words (same runs).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Weakest signal, 16 words
     - Weakest signal, 64 words
     - Wrong bits, 64-word March C-
   * - tt, 1.2 V, 27 C
     - 246.3 mV
     - 52.5 mV
     - 0 of 5120
   * - ss, 1.0 V, -40 C
     - 209.0 mV
     - -66.9 mV
     - 2560 of 5120
   * - ss, 1.0 V, 125 C
     - 206.0 mV
     - -14.0 mV
     - 2560 of 5120
   * - sf, 1.0 V, 125 C
     - 204.4 mV
     - -4.9 mV
     - 2560 of 5120
   * - fs, 1.0 V, -40 C
     - 207.7 mV
     - -4.9 mV
     - 2560 of 5120
   * - ff, 1.32 V, 125 C
     - 264.2 mV
     - 127.1 mV
     - 0 of 5120

The 64-word array fails at every corner at 1.0 V, where a stored 0 no longer
pulls the four times heavier RBL below REF by SAE. With the previous column it
passed at sf, 1.0 V, 125 C by 1.6 mV, and that corner now fails too. A 64-word
array with this column needs an SAE delay set for its own RBL, which this
model has not been run with.

Control logic
-------------

The control logic (``rtl/erdcell_ctrl.sv``) is six latches, synthesised onto
the kit's sg13g2_dllrq_1 by Yosys. It was checked three ways.

The logic bench (``benches/logic_bench.sv``) drives the real-number model, with
the control RTL inside it, through 5000 seeded random cycles in Icarus:
reads, writes and idle cycles, inputs that change 0.4 ns and 0.05 ns after the
rising edge, and resets between accesses. Its scoreboard checks every Q after
every read and that writes and idle cycles leave Q unchanged. The reset test
(``benches/reset.sv``) asserts RST_N with the inputs unknown and random, the
clock running and stopped, and counts unknown bits on the control logic's
outputs and on Q. Both are model runs. In the release run above the logic
bench found no failure and the reset test no unknown output.

The flow script (``flow/flow.py``) takes the same RTL through the kit's stock
OpenROAD flow for ihp-sg13g2, routed, and times the extracted layout at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.
Its constraints clock the latches from HOLD and take the input delay, HOLD and
predecode edges from the schematic. To meet hold and removal behind its own
clock tree the flow adds five delay cells (RST_N and A[3:0]), which the netlist
simulated in the macro does not contain. In the release run above the worst
setup slack was 1.49 ns and the worst hold slack 0.17 ns, both at the slow
corner, with no routing or antenna violation. The kit's Liberty reaches down to
1.08 V only. The macro's own logic is judged at 1.0 V by the transistor
benches.

What was run and what was not
-----------------------------

The release run ended ``SIGNOFF PASS`` for the macro's configuration. It ran
every locked row at its corners on transistors, with the drawn column
extracted in all sixteen columns and every other block from its schematic, the
model bench, the logic bench, the reset test and the flow, and the three
planted faults of the macro, each of which its row caught. The drawn column's
own configuration runs the kit's DRC, LVS and extraction and the column's read
bench, and catches the planted layout fault. Its release run ended
``SIGNOFF FAIL`` on its wire goal alone, as below.

These were not run or not met:

- The offset misses its stretch limit of 25 mV at ff, 125 C, as above.
- The column's extracted wire is 145.6 fF against its goal of 90 fF, after
  three attempts. Its area, 556.4 um2, meets its goal of 700 um2.
- The kit's passive corners do not scale the extracted wire, which is plain
  capacitance, so every corner simulates nominal drawn wire. With every
  extracted capacitor 10% larger, the pattern at ss, 1.0 V, 125 C read all 512
  bits in 3.17 ns (``make wire-corner`` on the design of 24f1219, not run
  again).
- Only the column is drawn. The decoder, timer, write drivers, input delays
  and control latches are simulated from their schematics with estimated wire
  loads, and the macro has no layout of its own.
- Mismatch was run on the read path, the amplifier and the bitcell, and on
  four whole-macro samples of the clock check. The pattern, the access times,
  the setup and hold times, the clock search and the model have no mismatch.
- The setup and hold times come from the design before the column was
  redrawn, as above. HOLD now falls sooner after CLK falls, which does not
  move the edge that closes the latches, and the run was not repeated.
- Transient noise was not simulated. ngspice's devices are silent in a
  transient, and the read signal's margin over the offset is the only guard.
- The macro's benches run at a 10 ns clock with 5 ns high, at VREF = 0.83 x VDD
  and with 10 fF on each Q only. The clock limits come from two sequences at
  three corners.
- The current that VREF supplies during reads was not measured, and VREF was
  simulated at 0.8 and 0.83 VDD only.
- The plots of idle current, access time and offset samples come from runs on
  the column before the amplifier was centred.
- The 64-word array exists only in the model.
