Design review
=============

The plan was reviewed against the specification before design work started,
by working concrete cases through it and recomputing its budgets. A second
reading of the plan and the specification added the last case. The table
keeps each fault that could be shown, the fix, and the test or run that covers
it. Entries marked pending are not yet covered by a run of their own and stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim window had no edges. At ss, 1.35 V, 0 C the taps spanned 78% to
       94% of VDD, the stored-0 bitline sat above the top tap and the stored-1
       bitline below the bottom one, so every code passed and the search always
       chose code 7.
     - high
     - Code 15 is VDD and code 0 is 82.75% of VDD, in steps of 1.15% of VDD. A
       tracking SAE delay line holds the bitline swing near 200 mV so the
       stored-1 level stays above code 0. The search flags EDGE and BROKEN
       windows as well as EMPTY.
     - ``trim`` bench (row reference_error, with the lowest and highest passing
       codes and the flags printed), at every corner. ``trim_rtl`` bench (row
       trim_bench): windows at code 0, at code 15, empty, with a gap and of one
       code, made on the real-number model.
   * - A write had no hold time. Input latches opened at the falling edge, when
       the tester changes A and D, and at ff_hot the new data reached the write
       drivers before the old row's write wordline fell.
     - high
     - A, D and WE are captured by rising-edge flip-flops and CE by the
       clock-gate latch. WWL and the write drive end together, from the
       wordline enable.
     - ``macro`` bench (rows function_tt and function): opposite data in
       adjacent rows, and each row read right after its write.
   * - The weakest-cell term counted 40 cells where the margin row reads 640.
       At a 10% read-current sigma the worst of 640 loses about 31% of the
       swing, and the plan's own sum fell to 33 mV.
     - medium
     - Long-channel read stacks (0.42/2 um, 1.3% read-current sigma at ss,
       1.35 V, 0 C from 40 samples of the ``bitcell_read`` bench) and a
       comparator offset sigma of 4 mV or less.
     - ``margin`` bench (row read_margin): worst of the column's 16 cells in
       each sample. ``bitcell_read`` prints the read current of each sample.
   * - sf and fs were swapped. In this PDK sf is fast NMOS with slow PMOS, so
       the write budget checked the easiest write and the leakage budget sat
       on the wrong corner.
     - medium
     - The corners are fs_cold (hardest write) and sf_hot (largest bitline
       leakage against the weakest precharge).
     - ``write_time`` bench at fs_cold, ``precharge`` bench at sf_hot, and the
       all-corner rows.
   * - VREF could not settle in time. Four PMOS-only switches in series with
       about 560 fF gave 8 to 12 ns at ss_cold, and the search steps the code
       by up to 15 codes before its first read.
     - medium
     - A 4-to-16 decoder and one transmission gate in series, a string current
       of about 45 uA at tt, a time constant of 5 ns or less at code 0 at
       ss_cold. The search sets code 0 when test rises. The first cycle after
       CE rises is a write.
     - ``reference`` bench (time constant, settling and wake-up time); the
       standby and wake-up sequence of the ``macro`` bench.
   * - The CPU budget did not add up. A margin sample costs two to three
       minutes, not one, and 120 sample runs came to about 70 minutes on
       8 cores.
     - medium
     - Cells are set by ``.ic`` instead of written in the margin bench, whose
       slice carries the other 15 columns' bus load as 15-wide devices. Each
       sample runs its own search, which uses the trapezoidal rule, and the
       macro bench reads each checkerboard word in its inverse pass. Every
       bench is timed.
     - CPU time of each bench, recorded in ``doc/cpu_time.md``. The margin
       bench now runs in CI (row read_margin), each sample with its own search.
   * - The macro bench passes with an address decoder that reaches only half the
       rows. With A[3] wired to A[2], rows 0 and 8 alias, and both the
       checkerboard and a pass that reads each row right after writing it give
       no error.
     - high
     - In the inverse pass each row's old checkerboard word is read before its
       inverse is written, and the inverse is read back after. An aliased row
       then returns the inverse written to its twin.
     - ``macro`` bench (rows function_tt and function), 48 checked reads; the
       tester against a behavioural memory with that alias
       (``tests/test_tester.py``) counts 128 wrong bits.

A second reading followed the first cut: its netlists, decks and scripts were
read, its CI was run again, and a copy of the sense bench was run with all 16
bitlines near the shared reference. The revised sense path was then read once
more against the specification by hand calculation, and the work orders that
followed were read against the plan and the locked limits. The table below
keeps those findings.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The shared reference was slammed by the comparators. The input devices'
       gate capacitance coupled each tail's swing into VREF, which fell about
       190 mV at each decision and rose at each reset at ss_cold, and stood
       40 mV higher while a row of ones was read than while a row of zeros was
       read. The window reached code 0 and the reference missed the midpoint by
       37 to 75 mV.
     - high
     - Each column samples the bus onto its own REFC (cell ``eggbit_refc``)
       through a copy of the precharge device and isolates it at the rising
       edge. REFC carries 16 copies of the read stack, so its capacitance
       matches RBL's at every corner, and the kicks stay common-mode.
     - ``refc`` bench (REFC against the data of the other 15 columns, at
       ss_cold and at ff_hot with 1.35 V); ``trim`` bench (window edges and
       both levels at every corner); row reference_error.
   * - Code 15 lay below the stored-0 level. The precharge and wordline kicks
       lift a stored-0 RBL 16 to 25 mV above VDD, so code 15 never failed a
       stored 0 and the window's upper edge was clipped.
     - high
     - One of REFC's read-stack copies is driven by a lift line that rises
       with the read wordlines and holds through the decision, so REFC keeps a
       wordline kick that the stored-0 RBL loses when its wordline falls before
       SAE. Code 15 then sits just above the stored-0 level.
     - ``trim`` bench (lowest and highest passing codes, EDGE) at every corner.
   * - The comparator spent four times its energy budget, 755 fJ a decision at
       tt, because its starved tail kept the second stage conducting.
     - medium
     - Resized for a private reference (8/1 input pair, 1/0.5 tail, smaller
       latch). 325 fJ a decision is still over the 200 fJ budget; the whole
       macro's power is what the specification bounds.
     - ``sense`` bench (energy, decision time, offset with 40 samples); row
       power. The energy budget and the 4 mV offset sigma are pending.
   * - The margin row was never judged in CI, and its samples reused a code
       cached by earlier samples.
     - high
     - The margin bench is in the main configuration. Each sample runs its own
       nominal search and writes nothing another run reads.
     - Rows read_margin, low_voltage_margin and low_voltage_reads in every CI
       run; CPU time in ``doc/cpu_time.md``.
   * - A goal in the limits named a bench figure, which signoff's goals check
       cannot read, so it could never pass.
     - low
     - The goal left the limits. The trim bench prints the error before trim
       at every corner.
     - ``make untrimmed`` after the sign-off in ``make test``.
   * - REFC would follow RBL through the routing. Two floating nodes run side
       by side over about 50 um couple about 5 fF.
     - high
     - The drawn column runs RBL and REFC on the same layers over the same
       length with VSS between them and beside REFC.
     - ``make column``: 0.158 fF from the column's own RBL and 0.000 fF from
       the neighbour's, RBL and REFC matched within 0.65%; rows on the
       extracted column.
   * - Rows without their conditions in CI (already handled): access and the
       margin at ss, 85 C and hold at ff, 1.35 V were thought to run nowhere.
     - high
     - The limits carry those conditions already.
     - Rows access, read_margin and hold_margin in every CI run.
   * - The CI time did not close with 120 margin samples of the first slice.
     - medium
     - A sample reads all 16 rows from one ``.ic`` state, writes row 0 and
       reads it again. The slice keeps only what touches the column and the
       bus, and the decks take a 4 ns maximum step and save what they measure.
     - CPU time of each bench and of the whole CI in ``doc/cpu_time.md``.
   * - The reference window had no slack. A half-step lift tolerance and a
       200 mV swing put code 0 above the lowest stored-1 level at one corner.
     - medium
     - The swing is tracked so that the window has both edges, and REFC's
       lift copies the bitline's own kick.
     - ``trim`` bench (swing, levels, edges) at every corner; ``refc`` bench.
   * - A read right after wake-up (already handled): the macro bench's first
       cycle after CE rises is a write.
     - medium
     - The reference bench loads the bus with the 16 column references and
       prints the wake-up time.
     - ``macro`` bench at every corner; ``reference`` bench.
   * - A margin sample read one cell where the row's budget rests on 640 read
       stacks.
     - high
     - A sample reads each of the 16 rows, writes row 0 and reads it again.
     - Row read_margin; the bench records every read.
   * - The model had no reference, so a trim search could not run on it.
     - high
     - The model compares each bitline level with R(k) plus the column
       reference's lift, net of offset.
     - ``trim_rtl`` bench (row trim_bench): the trim search on the model finds
       the window that its parameters set, including EDGE, EMPTY and BROKEN
       windows. ``model`` bench (row model_agreement) at every corner.
   * - The fault that must move the model had nothing to fail.
     - medium
     - The fault names a row or the project's own test.
     - Fault ``track_stack_length`` (a tracking-stage read-stack copy at the
       wrong length) moves the model's fitted t_sae_ns and slew_v_per_ns. It
       names row model_agreement, which the model keeps met, so it is a listed
       miss in ``signoff/pending`` with its figures.
   * - Neighbour coupling was not measured, and the column had no limits of
       its own.
     - high
     - Two columns at the macro's pitch are extracted once; the column has its
       own configuration with row column_read_margin.
     - ``make column``; ``signoff/eggbit_column.toml``.
   * - A margin search on the trapezoidal rule, tried for CI time, moved the
       slice's lower window edge by one code at ss_cold and chose code 8 at
       85 C, where one sample's offset search then crossed its trials.
     - high
     - The search deck is back on gear, the method of the sample's own deck.
     - CI run on commit eceda4c (the failure); row read_margin in CI, which
       passed all 80 samples on gear in the CI run on commit 8dff989.
   * - The documents gave read_margin's codes without their source, the trim
       windows without their 4 ns step, and the reference error without
       its mean over two REFC reads.
     - medium
     - README, datasheet and pending list say each.
     - Document text; no run.
   * - The margin bench would have stayed on the schematic.
     - medium
     - The bench lists its leaf cells and the column and builds its decks from
       signoff's netlist.
     - Row read_margin with the column's layout key in the main configuration.
