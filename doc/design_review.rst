Design review
=============

The plan was reviewed before any design work, and the table below keeps each
finding with the bench or run that covers it. Severity is the one given in the
review. Figures are from the schematic unless a row says otherwise, and each
names the run that made it.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 1
     - The StrongArm's kickback pulls the floating RBL down by 0.2 to 0.35 V
       while the reference moves less, which removes the stored-1 signal.
     - high
     - Each amplifier compares RBL with its own reference node, sampled from
       VREF with the precharge and loaded exactly as RBL is (a dummy drain
       equal to the 16 read-port drains and a dummy line), so the kick is
       common mode.
     - readsignal prints the signal at the SAE crossing and again when OUT1
       and OUT2 have split. The offset bench drives the amplifier through a
       whole column. In the ``signoff run --release`` of aca3f86 the worst
       signal at ff, 125 C was 200.7 mV (1.0 V, sample 27) and the margin
       after the worst offset 130.7 mV. The waveforms of one readsignal run
       of the same deck outside signoff (column extracted, ss, 1.0 V, 125 C,
       sample 1, 2026-12-26 19:23 UTC) show the kick: once SAE rose, the stored-1
       column's RBL fell from 1.035 to 0.798 V and its reference node from
       0.829 to 0.660 V, and the 206 mV at SAE was 151 mV when OUT1 and OUT2
       had split.
   * - 2
     - SAE fires before the wordline at 1.0 V once flip-flops and decode
       delay the wordline.
     - high
     - The control latches are open while CLK is low, so the address is
       decoded before the edge. The SAE chain is sized at the slowest
       crossing, and access is timed from the CLK pin.
     - pattern at ss_cold with temp = 125 (rows bit_errors_slow_hot and
       access_time_slow_hot) prints rwl_ns and sae_ns for the slowest read.
       In the ``signoff run --release`` of aca3f86 RWL crossed at 0.99 ns and
       SAE at 1.81 ns there, and all 512 bits were right.
   * - 3
     - The CPU time of the pattern run and of CI.
     - high
     - Pattern rows come first, the pattern bench saves only the vectors it
       measures, and its time was measured on an 8-cycle cut before the full
       run.
     - The 8-cycle cut took 136 s at ss_cold. In a quiet ``signoff run
       --release`` of 4d320a2 with two simulations at once, each pattern run
       took 1160 to 1610 s of analysis time and the whole run 269.9 CPU
       minutes, over the plan's 190, so the whole run's CPU time stands in
       ``signoff/pending`` after three attempts. The pattern's work is the
       same as before the column was redrawn; the machine ran the same deck
       in 1228 s and 1575 s three hours apart.
   * - 4
     - Slow process at 125 C is slower than any locked corner, and the read
       signal was taken at 1.32 V only.
     - medium
     - Rows on ss_cold with ``at = {temp = 125}``. read_signal and sa_offset
       run at 1.0 and 1.32 V.
     - Those rows run in every ``signoff run``. In the release run of
       aca3f86, access at ss, 125 C was 3.15 ns, the slowest of all corners,
       and at ff_hot the read signal was smaller at 1.0 V (200.7 mV) than at
       1.32 V.
   * - 5
     - The pattern can score a read that never happened.
     - medium
     - One uncounted read sets Q first, every counted read toggles all 16
       bits, and a bit counts only if Q crossed mid-rail after that read's
       SAE.
     - pattern prints q_edges, which was 512 at every corner of the release
       run of aca3f86.
   * - 6
     - The write bench judges one side only.
     - medium
     - Both sides are swept in each run and the smaller margin is printed.
     - write prints margin_q_mv and margin_qb_mv. The worst margin was
       260.4 mV (ss_cold, sample 10) in the release run of aca3f86.
   * - 7
     - The write bench's start state is undefined.
     - medium
     - Each sweep starts from a short write, and the run fails if the high
       node is below 0.9 VDD before the sweep.
     - write at every corner and sample prints a margin or fails. All 150
       runs of the release run of aca3f86 gave a margin.
   * - 8
     - The leakage budget and the idle state.
     - medium
     - The leak bench writes all zeros by ``.ic``, parks CLK low, feeds VREF
       from its own source and measures VDD and VDDA apart.
     - leak at ff_hot prints cell_na and periphery_na. The first cut drew
       3.8 and 17.8 nA a bit (see Leakage measurements below); the release
       run of aca3f86 gave 2.24 and 7.45 nA a bit, 9.70 in all.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 1
     - The control latches open when CLK falls, while the wordline, the write
       enable and the SAE chain are still active, so late inputs reach a
       running access.
     - high
     - The timer makes the latches' hold signal. It rises two gates after
       CLK and falls only after the write wordline, then WR_EN, then SAE are
       low, and SAE itself falls through a short path from CLK (0.58 ns after
       it at ss, 125 C, in the pattern run of the CI run, schematic).
     - The pattern bench changes every input 0.4 ns after the rising edge.
       The first ss_cold run lost 488 bits to the latches' hold time. With
       the faster HOLD and the input delays, every corner of the whole
       ``signoff run`` read 512 bits right.
   * - 2
     - A decoder that maps two addresses to one row passes the pattern.
     - high
     - The pattern reads each word and writes its inverse, ascending, then
       reads each word and writes the checkerboard back, descending.
     - pattern, 32 counted reads in that order. A pytest case runs the
       sequence on an ideal array behind decoders that ignore A0, A1 or A3
       to A1, hold A2 high, or short two rows, and each reads wrong bits.
   * - 3
     - Read margin against mismatch is never judged where the stored-0 or
       stored-1 signal is smallest.
     - high
     - Project rows read_signal_sf_hot and read_signal_slow (ss at -40 and
       125 C), with their offsets and goals of 50 mV.
     - Those rows in ``signoff/erdcell.toml``, with 30 samples each. The
       worst signals were 201.1 mV at sf_hot and 204.0 mV at ss, 125 C, and
       the margins after the worst offset 143.8 and 143.9 mV.

Findings of the plan's second version
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 9
     - The first cut's whole run needs about 325 CPU minutes, past CI's
       120 minutes on a 2-core machine.
     - high
     - A 67-cycle pattern (the descending pass only reads), KLU in the
       pattern and offset decks, readsignal on two columns with the other
       fourteen columns' row-line load, an offset search of 12 transients to
       1 mV, a 0.3 ns maximum step in the pattern and two simulations at
       once.
     - The ``.ci/run`` named in the README, with two simulations at once,
       took 183.7 CPU minutes in all, within the 190-minute budget. Its
       seven pattern runs took 782 to 918 s of analysis time each, so the
       typical one is 18 s over the plan's 15 minutes and stays in
       ``signoff/pending`` with three recorded attempts.
   * - 10
     - Released write bitlines couple a neighbour's falling RBL into a
       stored-1 RBL.
     - medium
     - A supply track on Metal2 at each column edge (VSS on one side, VDDA
       on the other), so no floating line lies between two RBLs.
     - ``make abutted`` places three drawn columns side by side
       (``layout/abutted.py``), runs DRC and LVS on them, extracts them
       together and reads a stored 1 in the middle column at ss, 1.0 V,
       125 C (``benches/abutted_read.sp``, no mismatch). On the redrawn
       column (2026-12-26 14:49 UTC) DRC and LVS passed with VDD and VSS
       strapped as the level above must, the middle RBL coupled 0.004 fF to
       each neighbour's RBL, and the stored-1 signal was 206.99 mV with both
       neighbours reading 0 and 207.31 mV with both reading 1.
   * - 11
     - One-column benches drive a sixteenth of each row line's load.
     - medium
     - readsignal and offset hang a fixture (``benches/erdcell_rowload.sp``,
       typed out by ``make_benches.py``) with the other columns' gates and
       the drawn column's extracted wire on every row line, and the other
       write drivers' gates and wire on HOLD and WR_EN.
     - ``make load-edges`` runs readsignal and the same read on all
       sixteen extracted columns and write drivers at ss, 1.0 V, 125 C,
       without mismatch. The fixture put RWL0 11.4 ps later and SAE 3.2 ps
       earlier than the whole core, within the 20 ps aim. It first put them
       49 and 85 ps late; the causes and the fix are in the design failures
       ("Row-line load fixture later than the macro").
   * - 12
     - A reference line beside the RBL follows a stored 0's fall.
     - high
     - The reference dummy drains and a dummy line (39.8 um on the redrawn
       column) are drawn at the amplifier between VSS shields. The extracted
       REF couples 0.22 fF to RBL on the redrawn column.
     - readsignal at ss, 1.0 V, 125 C on the redrawn, extracted column,
       without mismatch (2026-12-26 15:06 UTC): the stored 0 was 0.41 V below
       its reference at SAE and the stored 1 0.21 V above it.
   * - 13
     - The control latches miss their hold or removal time after HOLD
       rises, or the address reaches the predecoder after the next CLK
       edge, at a Liberty corner that no transistor bench runs, or the
       routed logic breaks a routing or antenna rule.
     - medium
     - The logic goes through the kit's stock OpenROAD flow
       (``flow/flow.py``) at the slow and fast Liberty corners with a 5%
       derate. Its constraints clock the latches from HOLD, with the
       macro's HOLD, input delay and predecode edges taken from the
       schematic at ss (-40 and 125 C), tt and ff_hot.
     - The flow bench (rows flow_setup, flow_hold and flow_violations)
       prints the worst slack over both corners of the routed and
       extracted logic and its routing and antenna violations. Its run of
       2026-12-26 05:22 UTC gave 1.49 ns setup and 0.17 ns hold slack and
       no violation. The flow met hold and removal with five delay cells
       (RST_N and A[3:0]) behind its own clock tree, which the macro's
       netlist from ``rtl/synth.tcl`` does not contain. A pytest case
       checks the reading of the flow's reports.

Findings of the third version
-----------------------------

The third version redraws the column at its bitcell's pitch and gives every
column its own SAE buffer. Rows 14 and 15 belong to the later steps, the rest
of the macro drawn around the column and the 64-word array, and are not
covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 14
     - Kit cells for the timer and input delays would break the leakage
       row.
     - high
     - For the later step that draws the rest of the macro: only the six
       control latches stay kit cells, and each drawn block gets its own
       line in the idle-current table.
     - Not covered yet, because the timer and input delays are not drawn.
       The leak bench on the redrawn column, with the sixteen new SAE
       buffers, gave 9.70 nA a bit at ff_hot in the ``signoff run --release`` of
       aca3f86.
   * - 15
     - 64-word rows in CI would break the CPU budget.
     - high
     - For the later 64-word step: one 64-cell column with the other rows'
       load, at its bounding corners only.
     - Not covered yet. ``make words64`` runs the 64-word array in the model
       only, outside CI.
   * - 16
     - A smaller bitline node makes the kickback cancellation fragile.
     - medium
     - The reference node's dummy line is drawn on Metal2, 0.20 um wide like
       RBL, folded between VSS shields 0.35 um away and lumped under the
       amplifier. Its length (39.8 um) is set so that REF's extracted
       capacitance equals RBL's.
     - The extraction gives RBL 16.96 fF and REF 16.94 fF, and a pytest
       case holds them within 5%. In the ``signoff run --release`` of aca3f86
       the read signal at ff, 125 C was 200.7 mV and the margin after the
       worst offset 130.7 mV, against the plan's 110 mV target.
   * - 17
     - A two-pitch amplifier slot couples one column into the other.
     - medium
     - No shared slot: each amplifier, its reference node and its
       precharge are drawn inside the column's own 5.525 um.
     - ``make abutted`` on the redrawn column (three columns, VDD and VSS
       strapped as the level above must): DRC and LVS pass, the middle RBL
       couples 0.004 fF to each neighbour's RBL, and a stored 1 read
       206.99 mV with both neighbours reading 0 and 207.31 mV with both
       reading 1 (ss, 1.0 V, 125 C, extracted, no mismatch).
   * - 18
     - The area targets contradicted the column budget.
     - medium
     - Targets from a per-block table. The column is held to 700 um2 and
       90 fF of wire as goals of ``signoff/column.toml``.
     - The column is 530.92 um2 (33.2 um2 a bit for sixteen columns), within
       its goal. Its wire is 142.58 fF after three attempts, over its goal,
       which stays pending (design failures, "Column wire over its goal").
       The whole macro's area belongs to the step that draws it.
   * - 19
     - SAE is a ramp, not an edge.
     - high
     - Each column has its own SAE buffer (1.5 um PMOS of L 0.3 um), driven
       from the timer's gated SAEN, which now falls through two 6 um NMOS in
       series. The sense delay was placed again for the sharp edge.
     - readsignal, which prints every 20 ps, prints the 10 to 90% rise of
       column 0's SAE: 0.242 ns at ss, 1.0 V, 125 C and 0.195 ns at ss,
       -40 C (extracted, no mismatch, run of 2026-12-26 15:06 UTC). The pattern
       bench prints it for its slowest read, 0.36 ns at ss, 125 C in the
       release run, read on time steps of up to 0.2 ns, so an upper bound
       (design failures, "SAE rise in the pattern bench"). Access at the
       worst corner fell from 4.57 to 3.15 ns. Correction: the finding's own
       rise times (2.35 ns at ss, 125 C, 1.20 ns at tt, 0.98 ns at ff_hot)
       and its 0.89 of VDD at ss, -40 C took CLK's highest point as VDD, but
       the benches' kit buffer lets CLK overshoot the supply by up to 12% as
       it turns CLK off. Taken from the supply, the landed column's pattern
       runs give 0.20 ns at tt, 0.28 ns at ss, -40 C, 0.34 to 0.36 ns at ss,
       125 C and 0.18 to 0.19 ns at ff, 125 C, and SAE reaches VDD in every
       read. The finding's cause, one driver ramping the whole SAE line,
       stands.

Findings of the redrawn column's review and the fourth round
------------------------------------------------------------

Rows 20, 21 and 25 concern the read path and the clock limits, and row 24
the balance of the two data values. Rows 22, 23 and 26 concern drawing the
rest of the macro and its CI cost, which belong to the next step, so their
runs are left to that work. Figures come from the extracted column unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 20
     - The drawn amplifier has a systematic offset of about 30 mV, which
       most of the worst offset with mismatch (70 mV) is.
     - high
     - The input half-circuits drawn as mirror images (the input pair in
       two strips, the reference dummy's drains joined on Metal2, REF off
       Metal4, RBL across the dummy block on Metal4), the reference dummy
       widened to 2.52 um and the SR latch's SET and RESET devices moved to
       VDD. The design failures give each cause.
     - Offset bench with no mismatch at 6f4f550: -0.2 mV at tt, +0.3 mV at
       ss, 1.0 V, 125 C and +1.2 mV at ff, 1.32 V, 125 C extracted (+0.7,
       -0.8 and +0.3 mV on the schematic), against +29.9, +28.2 and
       +35.5 mV before. In the ``signoff run --release`` of 6f4f550 the
       mean offset of the 30 samples is 0.6 to 2.3 mV at every setting of
       the offset rows, sigma 9.7 to 13.4 mV, and the worst 19.4 to
       31.7 mV. RBL and REF extract to 18.43 and 17.78 fF. DRC and LVS pass
       in the same run, and ``make abutted`` at 29c081f.
   * - 21
     - The datasheet's clock limits fail another sequence, in the first
       reads after CE-low cycles.
     - high
     - ``make clock`` searches with CE-low cycles and stored-0 reads after a
       read of 1 and a write of ones to another word, gives each limit with
       a 10% guard band and no period below the high and low limits
       together, and checks the guarded limits with another seeded sequence
       and four mismatch samples.
     - ``make clock`` on 6f4f550 (search 06:00 to 06:42 UTC, check to 07:00):
       at ss, 1.0 V, 125 C the high, low and period limits are 1.33, 1.70
       and 3.07 ns, 1.46, 1.87 and 3.38 ns guarded, and at ff, 1.32 V,
       -40 C 0.53, 0.60 and 1.13 ns, 0.59, 0.66 and 1.24 ns guarded. The
       seeded check sequence read 240 of 240 bits at the guarded limits at
       ss 125 C, ss -40 C and ff -40 C, and 960 of 960 in four mismatch
       samples at ss 125 C. The guarded period of 3.38 ns meets the plan's
       4.0 ns target at 43 to 45% duty, and a 50% duty cycle needs 3.75 ns.
   * - 22
     - Power straps on Metal4 would short the columns' own Metal4.
     - medium
     - For the step that draws the rest of the macro.
     - Not run yet: it needs the whole macro's layout and LVS.
   * - 23
     - The corner block can't hold its cells, the D inputs cross the macro,
       and the area sum hid the bounding box.
     - medium
     - For the step that draws the rest of the macro.
     - Not run yet: it needs the drawn periphery.
   * - 24
     - Moving SAE earlier would take the stored 0 at ss, -40 C under its
       limit, and centring removes the offset that favoured it.
     - high
     - The margin won by centring is kept. The two data values are
       balanced with VREF's fraction, now 0.83 VDD, and the sense instant
       is unchanged.
     - readsignal with 30 samples at every setting of the read rows, at
       0.8 VDD (2c2d44a) and 0.83 VDD (0a55e43). At ss, -40 C the stored 0's
       weakest sample rose from 183.7 to 214.2 mV, and the stored 1 at ff,
       1.0 V, 125 C fell from 204.0 to 173.6 mV. read_signal_slow less
       sa_offset_slow was 162.2 mV at 0.8 VDD. The datasheet gives both
       values at every setting.
   * - 25
     - A fast SAE fall moves the clock limit from the low time to the high
       time.
     - medium
     - SAE's fall placed so that the high and low limits come out about
       equal at ss, 1.0 V, 125 C.
     - SAE falls 1.20 ns after CLK falls at ss, 1.0 V, 125 C (pattern of the
       release run of 6f4f550). The first attempt, SAE 0.26 ns sooner, raised
       the high-time limit from 1.33 to 1.48 ns and left the low-time limit
       at 1.83 ns, because HOLD's fall, not SAE's, sets the low time. HOLD now
       falls about 0.1 ns sooner, which took the low-time limit to 1.70 ns.
       The limits still differ by 0.37 ns (design failures, "Clock limits not
       balanced by SAE's fall"). The leak bench gave 9.70 nA a bit at
       ff_hot in the release run, against 9.71 before.
   * - 26
     - New configurations push CI on two cores past 120 minutes.
     - high
     - For the step that draws the rest of the macro: each new configuration
       and row counts its CPU before it lands.
     - The pattern bench now prints its time points and Newton iterations,
       and the README gives them for each pattern run. A quiet
       ``signoff run --release`` of 0409d09 with two simulations at once took
       152.7 CPU minutes and 78 minutes of wall time, within the 200-minute
       target. The counts before and after the periphery is extracted belong
       to the next step.

Control logic cases
-------------------

These cases belong to the control latches and are covered by the logic's own
benches. They are not findings of either review. The figures come from the
real-number model with its typical parameters around the control RTL, in
Icarus, and no transistor was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 1
     - The pattern bench runs 67 cycles in a fixed order, so a decode slip
       in the control latches that the order misses, an input change soon
       after the edge that reaches a running access, or a Q that moves in a
       write or idle cycle goes unseen.
     - medium
     - A self-checking bench drives the model with the control RTL inside it
       through 5000 seeded random cycles of reads, writes and idle cycles.
       Inputs change 0.4 ns after the edge, or 0.05 ns in one cycle out of
       16, and the inputs that a cycle ignores are random or unknown. RST_N
       is pulsed between accesses and held across edges. Every read is
       compared with the bench's own copy of the array, words never written
       included, and Q may move only within 5 ns of a read's edge.
     - ``signoff sim signoff/erdcell.toml logic --corner tt`` (seed 1)
       printed failures = 0 over 1959 reads (20 of words never written),
       2037 writes, 965 idle cycles, 35 reset pulses between accesses, 39
       operations dropped under reset and 290 early input changes.
   * - 2
     - The control latches are open while CLK is low, so at power-up
       unknown inputs give an unknown address, READ and WRITE, and an access
       can start at the first edge.
     - high
     - RST_N resets the six latches asynchronously and takes precedence over
       HOLD.
     - The reset test asserts RST_N with the inputs unknown and random, with
       CLK running, stopped high and stopped low, and counts every unknown
       bit of the latches' outputs and of Q during reset and after its
       release. ``signoff sim signoff/erdcell.toml reset --corner tt``
       printed unknown_outputs = 0 in 771 samples. The same test, run once on a
       copy of the RTL without its reset branch, counted 1212 unknown bits.
       RST_N does not reset Q. The model starts Q at 0, so the Q part of
       the count holds for the model only.
   * - 3
     - The write enable's polarity slips in the control RTL, so WE high
       latches a read and WE low a write.
     - high
     - The logic bench checks every read and every cycle's Q. The slip is
       kept as the planted fault ``tests/faults/fault_we_polarity.patch``,
       which reruns the logic_bench row.
     - In ``signoff run signoff/erdcell.toml --only faults`` the patched
       copy, with its control netlist synthesised again by ``make ctrl``,
       printed failures = 5179 (seed 1, 5000 cycles), so logic_bench failed
       there. That run was stopped during its clean rerun of every row, which
       takes the pattern runs, so the faults check itself gave no verdict.

Crossings
---------

``make crossings`` runs each block's shortest bench once, without mismatch,
at the crossings of the specified ranges that no locked corner holds. It was
run once outside CI on the design of the CI run named in the README (column
extracted). The pattern runs came from the target itself. Because the target
also repeats each row's own supply and temperature points, it was stopped
during its 0.9 V pattern runs, and the short benches were run again on their
own with the same corners (``signoff sim benches/crossings.toml hold write
offset readsignal leak``). Hold and write ran at the crossing's own supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pattern
     - Access
     - Read signal
     - Offset (nominal)
     - Hold SNM
     - Write margin
     - Idle current
   * - ss, 1.0 V, 125 C, best passives
     - 512 bits
     - 4.53 ns
     - 196.4 mV
     - 4.5 mV
     - 409 mV
     - 395 mV
     - 0.35 nA a bit
   * - ff, 1.0 V, 125 C, best passives
     - 512 bits
     - 3.04 ns
     - 181.5 mV
     - 4.3 mV
     - 341 mV
     - 498 mV
     - 8.17 nA a bit
   * - ff, 1.32 V, 125 C, worst passives
     - 512 bits
     - 1.94 ns
     - 196.7 mV
     - 2.8 mV
     - 408 mV (1.32 V)
     - 761 mV (1.32 V)
     - 9.72 nA a bit
   * - ss, 1.0 V, -40 C, best passives
     - 512 bits
     - 4.37 ns
     - 201.4 mV
     - 3.9 mV
     - 461 mV
     - 308 mV
     - 0.012 nA a bit

Every block worked at every crossing, and no row was missed there, so no
crossing was added as a row. The read energy at ff, 1.32 V, 125 C with worst
passives was 5.55 pJ, which the specification does not limit at that corner.

Idle current by block
---------------------

One run of a copy of the leak deck at ff_hot, outside CI, with a source of
its own in each block's supply, split the idle current of the schematic
design before the drawn column and the last change to the amplifier. Figures
are nA a bit, with all zeros stored (the worse case), averaged from 1.9 to
2.0 us.

.. list-table::
   :header-rows: 1

   * - Block
     - First cut
     - Budget
     - This split
   * - Cells (VDDA)
     - 3.8
     - 2.5
     - 2.31
   * - Read ports on the precharged RBLs
     - 3.9
     - 2.5
     - 2.06
   * - Reference nodes (VREF)
     - 3.9
     - 0.1
     - 0.002
   * - Rest of the columns (sense amplifiers)
     - 1.7
     - 0.5
     - 1.25
   * - Control latches
     - 5.1
     - 1.6
     - 1.56
   * - Data latches and write drivers
     - 3.2
     - 0.8
     - 0.71
   * - Timer, decoder and input delays
     - 3.9
     - 1.0
     - 1.18
   * - Total
     - 25.5
     - 9.0
     - 9.07

The sense amplifiers and the timer, decoder and input delays are over their
budgets. The faster output stage that the drawn column needed adds about
0.6 nA a bit to the amplifiers, which the leak bench on the extracted column
shows (see the README).

Leakage measurements
--------------------

In the whole ``signoff run`` the leak bench at ff_hot (schematic) gave 21.6 nA
a bit, 3.8 nA from VDDA (the cells) and 17.8 nA from VDD (the periphery, which
also feeds the read-port leakage of the cells through the RBL precharge). The
same macro with the clock running at 10 ns and no access enabled
(``make leak-clocked``, run once outside CI) drew 313 nA a bit, of which
309 nA came from VDD, so a bench with a running clock measures clock power and
not leakage. The split of the periphery's current by block is in the design
failures, under the idle current.

A kit inverter (sg13g2_inv_1) at ff_hot drew 5.2 nA with its input low and
16.6 nA with it high, which is 46 to 51 times the leakage in the kit's slow
1.08 V, 125 C Liberty. A kit latch with reset (sg13g2_dllrq_1) drew 51 to
75 nA, 41 to 52 times its Liberty figure, so the 22 control latches alone
take about 1.4 uA, or 5.5 nA a bit. These figures come from a short deck run
once at ff_hot with each cell on its own supply.

The model and its planted fault
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - M1
     - The model's equations time a read that the transistors don't make: a
       wordline, SAE or output delay from the wrong block, or a read signal
       far from the drawn column's, so its March and 64-word runs mislead.
     - high
     - The model bench runs the timer, decoder and two drawn columns with the
       other columns' load, one bitcell and the amplifier in its column at
       the corner, writes the model's parameters, runs the pattern in the
       model and reads the pattern's slowest read once on the whole macro.
     - Row model_agreement at the five corners. The run of 2026-12-26
       05:31 UTC (extracted column) agreed within 1.27% (3.710 against
       3.758 ns at sf_hot). Its first cut's signals were far from the
       column's, which the design failures describe.
   * - M2
     - SAE fires two stages early (a designer drops a pair of the sense
       delay's inverters), so at the slow process a stored 0 has not
       pulled RBL below REF.
     - high
     - Planted as ``tests/faults/fault_sae_chain.patch``. The model bench's
       transistor read at ss_cold is judged by the project row
       model_read_slow, a short read row.
     - On a patched copy at ss_cold the model's sense instant moved from
       1.71 to 1.33 ns, the model read every stored 0 as 1 (256 wrong bits
       over the pattern) and the transistor read returned 8 wrong bits, so
       model_read_slow failed. The ``signoff run --release`` of 34abbe5
       caught the fault the same way (8 bits, sense instant 1.72 to
       1.33 ns).
   * - M3
     - The same column with 64 words (63 cells leaking on a four times
       longer RBL) is read with the 16-word timer.
     - medium
     - None in this macro, which has 16 words. The model predicts it.
     - ``make words64``: wrong bits at ss (-40 and 125 C) and fs_cold, where
       the stored 0 no longer falls below REF by SAE. The datasheet records
       the table.
   * - M4
     - RST_N reaches the control latches without an input delay cell, so a
       release just after a clock edge meets the latches' removal time with
       little room.
     - medium
     - The datasheet asks for RST_N to rise while CLK is low. The pattern
       bench releases it 7 ns before the first edge.
     - The flow's removal check at the slow Liberty corner, about 0.1 ns
       of slack for a release 0.4 ns after CLK.
   * - M5
     - An input that arrives late closes its latch on the wrong value, or a
       late address raises an unselected wordline part of the way, at a
       corner that the pattern's 0.4 ns input timing does not probe.
     - medium
     - The datasheet gives the setup and hold time of every input kind and
       RST_N's recovery and removal, and asks for RST_N to change while CLK
       is low.
     - ``make setup-hold`` (transistors, one drawn column with the row-line
       load) at ss, 1.0 V, 125 C and ff, 1.32 V, -40 C: worst setup 858 ps
       (A falling at ss), every hold time negative, RST_N recovery 160 ps
       and removal 411 ps at ss. A release of RST_N inside that window
       raised RWL0 and RWL1 in one cycle.
