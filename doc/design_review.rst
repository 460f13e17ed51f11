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
       codes and the flags printed), at every corner. The RTL cases for windows
       at code 0, at code 15, empty and with a gap are pending with the logic
       bench.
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
     - Cells are set by ``.ic`` instead of written in the margin bench, and the
       nominal search runs once for each corner and condition and is reused by
       every sample. The first timed runs were still far over: a sample takes
       several minutes and the whole macro deck about an hour a corner, so the
       margin bench runs outside CI (``make mc``) and every bench is timed.
     - CPU time of each bench, recorded in ``doc/cpu_time.md``; row read_margin
       pending.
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
