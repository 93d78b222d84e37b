Design review of the CS-ROM
===========================

The design review of the CS-ROM plan found 23 cases in which the macro as first
planned would fail a row of the specification or a budget. Each was checked
against the plan (the share-switch injection case also in one short
simulation) and fixed in the plan without easing any requirement, and a finding
closes when its covering test or run exists and passes.


1. Findings
-----------

The findings are listed below. Step numbers refer to the order of work in the
CS-ROM architecture (section 10), and each bench is the ngspice deck of the same
name under ``benches/`` (the offset bench is ``benches/offset.sp``). A status of
open means that no covering test or run exists yet, and partly covered names the
part that does.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - DR1
     - When CS falls, V_REF takes the channel charge of eight share switches
       and each V_IN that of one. V_REF ends about 60 mV below V_IN (0.144 V
       against 0.205 V in one short simulation at tt). The window row then
       fails on V_REF, and the sense trip moves by about 0.18·V_CS.
     - serious
     - Half-width dummy devices, driven by the inverse of CS, on both terminals
       of every share switch. V_CS is probed on a V_IN that reads 1 when SAE
       rises, with V_REF less V_IN printed beside it. The offset bench carries
       all eight P4 loads on V_REF.
     - the rows ``read_path_share`` and ``read_path_vcs`` on the extracted
       ``read_slice`` at tt, ss_cold and ff_hot, and the fault
       ``share_dummies_half_width``; the read bench of the macro (step 5)
       is still to come, see below
     - partly covered
   * - DR2
     - The first sense amplifier keeps its losing branch conducting until SAE
       falls. Eight amplifiers then draw 0.14 to 1.4 pJ per read against a
       budget of 80 fJ, and the energy ratio reaches 0.7 to 1.6.
     - serious
     - A self-cutting current latch: the losing side's cross-coupled PMOS
       turns off at the decision, a completion output DONE lets the phase
       generator end SAE, and a set-reset stage holds DOUT. The energy per
       decision is measured on the extracted layout and held by the row
       ``sense_energy``.
     - ``benches/sense.sp`` on the extracted ``sense_amp`` at tt, ss_cold
       and ff_hot (``doc/budget.rst`` section 4.5): once the decision has
       settled the VDD current is 4.7 to 7.3 nA; the energy per decision is
       111 fJ at tt against the row's 90 fJ, see below
     - partly covered
   * - DR3
     - The first energy budget is optimistic. The balanced shared node of 34 to
       39 fF, the pulldown control for 33 gates and the node charges of the
       sense amplifiers bring the ratio to 0.64 to 0.75 against the
       specification's 0.60.
     - serious
     - The energy ratio is named the principal risk. Only the selected column's
       pulldowns are released, every control line switches only when needed,
       and the budget is rewritten from measured node charges before the
       decoders are drawn.
     - budget rewritten from measured figures (``doc/budget.rst`` section 6),
       energy bench (step 7)
     - partly covered
   * - DR4
     - CS can rise while the old Y[j] is still on and share onto the previous
       bitlines, which lowers V_CS to 0.11 to 0.14 V. If Y[j] goes off
       between reads instead, V_IN keeps the last read's charge and the next
       V_CS reaches 0.32 to 0.34 V.
     - serious
     - CS starts from a replica of the register and column-decode path and
       rises after Y[j] has settled. Y[j] stays on through evaluate, sense and
       the next precharge, and each V_IN has a reset to VSS gated by PCH. The
       read bench alternates words that differ in both row and column bits.
     - ``benches/read_path.sp`` on the extracted slice, whose three reads
       change the column select in precharge (BL2, BL0, BL3) with the V_IN
       reset; the replica timing of CS comes with the phase generator and
       the read bench (step 5)
     - partly covered
   * - DR5
     - A current ramp into V_IN with the macro idle meets either a bitline
       clamped to VSS or C_I alone and gives a C_BL that is far off. Restoring
       C_CS also draws M·(C_BL + C_I)·V_CS·VDD, not M·C_BL·V_CS·VDD.
     - serious
     - The ramp (about 2 uA for 0.5 ns) goes into V_IN during evaluate of a
       read whose cell stores 1. The capacitance that shares (bitline with its
       mux and sense load) is used in the hand formula and the datasheet, with
       the bitline-only value beside it. The limits of ``bitline_energy_hand``
       are unchanged.
     - the ramp of ``benches/read_path.sp`` during evaluate of a 1 and its
       VDDCS energy over M·C·V_CS·VDD (``doc/budget.rst`` section 5.4);
       the row ``bitline_energy_hand`` comes with the energy bench (step 7)
     - partly covered
   * - DR6
     - An NMOS column mux in the reference passes a 1 as VDD less a threshold
       and leaves its sense inverter conducting, about 1 pJ more per read at
       100 MHz. The ratio would then pass whatever the CS-ROM does, and no
       bench read the reference's data.
     - serious
     - The reference uses a CMOS transmission-gate mux and meets the same
       access time. The energy bench compares every DOUT bit of both macros
       with the contents.
     - energy bench (step 7)
     - open
   * - DR7
     - The CRP budget counted only the PA lines. With about 5 fF of overhead
       per change on the lighter PB lines, a step that changes both groups
       saves about 23 %, and a control that toggles every cycle costs energy
       when its group does not change.
     - serious
     - The switching of the CRP itself is budgeted per group at a quarter of
       C_L·VDD², and each group's control switches only when that group's
       address bits change. The crp bench runs a sequential and a
       pseudo-random sequence and reports the smaller saving.
     - crp bench (step 4), which runs in CI at every corner on the
       extracted ``crp_predecoder``. Each PA line's control moves only when
       that line moves, and the PB lines keep the conventional inverter,
       because their allowance of 2.0 fF at ss_cold is below any recycling
       driver (doc/budget.rst 8.4). The saving stays unmet at -34.3 to
       -35.4 % and is recorded as out of reach (doc/crp.rst).
     - partly covered
   * - DR8
     - Benches at five corners on the extracted macro, 150 Monte Carlo samples
       and fault re-runs come to about 190 core-minutes, which is 95 minutes
       on 2 cores against the 60 minutes allowed for CI.
     - serious
     - CI time is budgeted at 100 core-minutes, with under 1 core-minute per
       bench run, under 8 s per Monte Carlo sample and at most 3 bisection
       steps for fmax. Every issue records the core-minutes it adds.
     - CI time table in each closing note (from step 1)
     - partly covered (closing notes, see below)
   * - DR9
     - The access chain left out the column decode before CS and the
       non-overlap gaps. With them it comes to about 9.7 ns at ss and 1.62 V
       against the specification's 12 ns.
     - minor
     - The chain is rewritten with both, and each stage is timed after
       extraction as it is drawn.
     - read bench (step 5); the row path is timed after extraction at tt,
       ss_cold and ff_hot (doc/budget.rst 7.3), and its delay rows are not met
     - partly covered
   * - DR10
     - A leakage figure from an operating point lets the latches and the
       self-timed loop settle in any state, mid-rail included.
     - minor
     - Leakage is taken at the end of a transient that reads and then stops
       the clock.
     - leakage bench (step 5)
     - open
   * - DR11
     - The order of SAE falling, the output capture and PCH rising was left
       open, so at ff the amplifier reset can race the capture.
     - minor
     - The order is fixed in the read cycle. SAE falls after the output stage
       has captured, and PCH rises after SAE falls.
     - read bench at ff_cold (step 5)
     - open
   * - DR12
     - With balance loads and a C_BL of 10 fF, a dropped dummy bitline gives
       about 0.154 V at tt, inside the window. The fault is then caught only
       at the 1.62 V corners.
     - minor
     - The corner that catches the fault is recorded, and the design is not
       weakened to widen the catch.
     - ``dummy_bitline_dropped`` fault (step 5)
     - open
   * - DR13
     - A study constraint taken from 10 fixed mismatch samples can fit those
       draws rather than the offset of the design.
     - minor
     - The chosen set is run through the full 50-sample offset bench at three
       corners before it is committed.
     - sizing study (step 8)
     - open
   * - DR14
     - The dummy column sits at VDD in standby, so the array is not free of
       drain voltage as first stated (about 0.6 nA at ff and 85 C).
     - minor
     - The statement in the leakage budget is corrected.
     - leakage bench (step 5)
     - open
   * - DR15
     - When SAE fires, the tail nodes kick V_REF through eight P4 gates against
       two gates on each V_IN. With passive balance loads the trip moves from
       0.10 V to about 0.175 V, and a stored 1 keeps only 25 mV of margin.
     - serious
     - Balance loads on V_IN are MOS gate capacitors, replicas of P4. They are
       sized so that each V_IN takes half the kick into V_REF, because the
       trip sits at V_IN = V_REF/2. The offset bench fires all eight
       amplifiers through the extracted path.
     - read bench (step 5); the offset bench (step 2) fires the amplifier
       with the seven others' P4 loads following its own nodes, see below
     - partly covered
   * - DR16
     - The ring check inspects only the ring instances that exist and passes a
       sense amplifier with no ring at all.
     - minor
     - The ring check also requires a ring around every sense amplifier and
       every matched pair.
     - ``tests/test_guard_rings.py`` (a sense amplifier with no ring, or
       with a diffusion outside its ring, and a matched pair without its
       n-tap ring each fail), ``make rings`` in CI on the built cells, and
       the fault ``guard_ring_segment_removed``
     - covered
   * - DR17
     - The 16x16 trim needs only 2-to-4 row predecoding, so the pattern test
       never exercises the 3-to-8 CRP group. Its 16 reads can also leave one
       column of a group unread.
     - minor
     - The pattern sequence reads both columns of every group. The 3-to-8
       group is exercised by the crp bench and the 32x32 read bench.
     - pattern bench (step 6), crp bench (step 4), read bench (step 5)
     - open
   * - DR18
     - A reference that precharges all 32 bitlines wastes 12 of its 16
       discharged bitlines per read (about 470 fJ). Against the conventional
       low-power ROM of "A Low Power ROM Using a Single Charge Sharing
       Capacitor and Hierarchical Bit Line" (section III.1), the CS-ROM budget
       of the plan gives a ratio near 1.0.
     - serious
     - ``fsrom_32x32`` precharges only the bitlines selected by Y[j], with
       devices sized for the access-time row, and the energy row is held
       against it. The all-bitline variant is printed beside it and gates
       nothing. If the ratio cannot close, the out-of-reach analysis starts at
       step 7 and the row stays printed as unmet with its best figure.
     - energy bench (step 7)
     - open
   * - DR19
     - At ss_cold with PA and PB both changing, the recycle reaches only about
       83 % of VDD/2 in 0.5 ns, which leaves about 5.6 fF per read for all
       CRP switches and control. Two switch nets per group and a fanned-out
       share pulse exceed that, and the net saving falls near -34 %.
     - serious
     - The CRP is budgeted from a gate list at ss_cold before it is drawn, with
       a control built from nets that already toggle (the line's own level
       and its new decode). The crp bench runs on schematics first. If the
       budget cannot close, that analysis opens the out-of-reach record.
     - gate-list budget at ss_cold and crp bench on schematics (step 4).
       The gate list written before drawing switched 6.7 fF per change
       before wiring, and the drawn driver's 9.2 fF with it, against
       allowances of 4.3 fF (PA) and 2.0 fF (PB). An ideal CRP with no
       control would save at most 29.6 % of the conventional predecoder's
       energy on the crp bench's random sequence, because the NAND gates
       take about a third of it. The analysis, four schematic attempts and
       two drawn ones make the record of doc/crp.rst.
     - partly covered
   * - DR20
     - With per-run costs of 3.6 s to load the models and 86 s of CPU for a
       1,200-transistor RC chain over 20 ns, sign-off alone comes near
       85 minutes on 2 cores. How sign-off spreads its runs over cores was not
       known.
     - serious
     - A whole sign-off run is timed under ``taskset -c 0,1`` and on all
       cores. Benches use short counted sequences, fmax one stepped-period
       transient per corner, and the study two serial trials in CI.
     - CI time table in each closing note (from step 1)
     - open
   * - DR21
     - Once the study shortens evaluate, a stored 0 can leave V_IN at 0.06 V
       when SAE rises at V_CS = 0.18 V. A nominal amplifier still reads it
       right, but one whose trip lies 0.40·V_CS low, inside the offset row,
       reads it as 1.
     - serious
     - The read bench prints vin0_frac, the highest V_IN of a stored 0 when SAE
       rises over V_CS. The specification's row ``zero_level`` holds it at
       0.10 at every corner, and the sizing study takes the same limit as a
       constraint.
     - read bench (step 5), sizing study (step 8)
     - open
   * - DR22
     - A generator that swaps two PB lines still passes LVS, because layout and
       netlist come from one description. No row compared the contents of the
       32x32 macro.
     - serious
     - The read and energy benches count wrong bits as the locked rows
       ``read_errors`` and ``energy_errors``. A contents check in CI reads all
       128 addresses of the ``csrom_32x32`` netlist at tt against the contents
       file.
     - read bench and contents check (step 5), energy bench (step 7); the
       array half is covered by ``rules/array_contents.py`` (DR25), and the
       row half by the rows ``row_path_decode_low`` and
       ``row_path_decode_high``, which read all 32 rows of the extracted
       ``row_path`` at tt, and the fault ``pb_lines_swapped``, which swaps
       two PB lines where the generator places the rows and fails
       ``row_path_decode_low``; the column path is not built yet
     - partly covered
   * - DR23
     - The fmax search accepted any period at which a nominal read is right.
       With C_CS recharged only to 0.9 V, V_CS falls to 0.10 V and the margin
       to 50 mV, and parts with an offset inside the offset row misread at the
       printed clock.
     - serious
     - The fmax bench also rejects a period at which V_CS when SAE rises is
       more than 5 % below the read bench's value at that corner.
     - fmax bench (step 5)
     - open

For DR1, the share row is drawn and its dummies are sized for the way the
switch's charge splits (DR37). On the extracted ``read_slice``, with seven
lumped groups, V_REF ends the share 3.7 mV below V_IN at tt, 6.4 mV below at
ss_cold and 0.5 mV above at ff_hot (``doc/budget.rst`` section 5.3), and V_CS
is probed on a V_IN that reads 1. The offset bench (``doc/budget.rst``
section 4.2) still runs the share step with kit devices standing in for the
share row, and all eight P4 loads on V_REF. That stand-in sizes its
V_REF-side dummies at 2.20 um for the eight switches, and with the
self-cutting amplifier it leaves V_REF -10.2 to +11.3 mV from V_IN over the
four corners (``doc/budget.rst`` section 4.3). The drawn share row does not
need such a trim, and the offset bench's move onto it stands in
``signoff/pending`` (DR40). For DR15, the same bench fires the amplifier with seven more P4 gates on
V_REF and fourteen input gates on the lumped V_IN, following its own T, XA and
XB. The seven balance loads of each amplifier sit on VDD, and with them the
kick into V_IN is 0.504 to 0.510 of the kick into V_REF at every corner and
C_R is 0.95 to 0.98 of K·C_I (section 4.2). In a schematic trial one load
with its channel on the tail raised that ratio from 0.41 to 0.66, and two to
0.92, because the tail jumps by up to 1.5 V. For
DR2, the losing branch cuts itself off and the settled current is a few nA,
but the amplifier takes 111 fJ per decision at tt against the 90 fJ of its own
row, so DR2 and the energy side of DR3 stay partly covered with the figures of
section 4.5.

For DR3, ``doc/budget.rst`` section 6 rebuilds the energy budget from the
measured amplifier, read path and control lines. The projected ratio is 1.87,
and 0.99 with amplifiers that take nothing, so the energy row goes the
out-of-reach way of DR30. For DR4, the slice's three reads change the column
select while PCH is high, and V_CS at the end of the share is 0.253 V in the
read after a 1 and 0.248 V in the read after a 0 at tt, 1.9 % apart, where a
V_IN that kept the last read's charge would put it near 0.32 V. For DR5, the
bench ramps 2 uA into V_IN for 0.5 ns of evaluate while a stored 1 is read
and measures 46.2 fF at tt, against 43.2 fF by a hand count. Its VDDCS energy
is 1.12 to 1.14 times M·C·V_CS·VDD, because V_IN starts the share 16 mV below
VSS and the V_REF dummies take their channel charge from V_REF. The row
``bitline_energy_hand`` follows with the energy bench. For DR8, the
core-minutes of the sign-off run, the tests and the capacitance bench are
recorded in each closing note and in ``doc/budget.rst`` section 7, and the
budget of the whole macro is still open.


2. Cases from the second review
-------------------------------

A second review of the plan (project issue 6) raised the three cases below. Each
holds against the plan and duplicates a finding of section 1, and the fix of
that finding covers it. A status of not built yet means that the covering part
does not exist, and the case stands as a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 15 8

   * - Case
     - Failing case
     - Finding
     - Covered once built
     - Rows in signoff/pending
     - Status
   * - 1
     - No row or study constraint limited the charge that a stored 0 leaves on
       V_IN. After a shortened evaluate, an amplifier whose trip lies
       0.40·V_CS low reads such a 0 as 1.
     - DR21
     - the specification's row ``zero_level`` in the read bench, and the same
       limit as a constraint of the sizing study
     - ``csrom:spec:zero_level``, ``build:bench:read``,
       ``build:study:sizing``
     - not built yet
   * - 2
     - Wrong words in the 32x32 macro could pass every binding row. A generator
       that swaps PB[5] and PB[6] passes LVS, because layout and netlist come
       from one description.
     - DR22
     - the rows ``read_errors`` and ``energy_errors``, and the contents check
       of all 128 addresses
     - ``csrom:spec:read_errors``, ``csrom:spec:energy_errors``,
       ``build:bench:contents``
     - not built yet
   * - 3
     - The fmax search accepted clocks at which the sense margin had collapsed,
       with C_CS no longer recharged to VDD and V_CS far below its read value.
     - DR23
     - the fmax bench's rejection of a period with a low V_CS
     - ``build:bench:fmax``
     - not built yet


3. Findings from measurement and from the review of the first landing
----------------------------------------------------------------------

DR24 came from the first measurement of the array tile, and DR25 to DR28 from
a review of the first landing. They are kept with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 30 15 8

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - DR24
     - A stored 1 that leaves out its channel and source drops the gate
       overlap and gate-edge sidewall from the bitline. A bitline of stored 1
       measured 6.99 fF against 13.87 fF for stored 0, so V_CS moved by about
       20 % with the contents of the selected columns.
     - serious
     - A stored 1 keeps its transistor, with its source diffusion ended
       0.25 um past the gate and cut from the VSS contacts, so that it floats.
       The row pitch grows from 0.55 to 0.69 um. The cell's netlist gives the
       floating source a net of its own, and the planted fault
       ``one_source_on_vss`` shows that LVS fails when a 1 is tied to VSS.
     - ``make budget`` in CI: every line of the tile and of the inverted tile
       at tt, ss_cold and ff_hot in both bands, within 0.031 % of each other
       (``doc/budget.rst`` section 1.3)
     - covered
   * - DR25
     - The tile test compared only the number of transistors with the
       contents. A generator that swaps the two rows of every pair passes
       every test and LVS, because layout and netlist come from one
       description.
     - serious
     - The array's bits are rebuilt from the transistors of its extracted
       netlist and compared with the contents file, and a planted row swap
       must fail that check.
     - ``rules/array_contents.py`` in CI (``make contents``): the 1,024 bits
       of ``rom_array_32x32`` rebuilt from its extracted netlist match
       ``rom/csrom_32x32.hex``; the fault ``pair_rows_swapped`` passes LVS
       and fails this check with 390 problems
     - covered
   * - DR26
     - The capacitance bench printed measured over hand but never failed, and
       CI did not run it, so a cell change that doubles C_BL would leave the
       budget's figures stale.
     - serious
     - ``benches/cbl.py`` exits non-zero when a line differs from its
       inverted-contents value by more than 2 % or leaves 0.7 to 1.3 of its
       hand count, and ``make test`` runs it at tt, ss_cold and ff_hot.
     - ``tests/test_cbl.py`` (each limit just inside and just past), the CI
       run of ``make test``
     - covered
   * - DR27
     - V_CS and the bitline energy used the dummy's capacitance over 0.05 to
       0.15 V, while the dummy falls from VDD to V_CS, over which it measures
       about 12 % less. V_CS was overstated by about 5 %.
     - serious
     - ``kimlo.analysis.balanced_v_cs`` takes the dummy's large-signal value
       apart, and the V_CS and energy figures of ``doc/budget.rst`` are
       printed by ``kimlo/budget.py`` from the bench's output.
     - ``tests/test_analysis.py``, ``tests/test_budget.py``, ``make budget``
     - covered
   * - DR28
     - ``.ci/run`` installed pytest and klayout with the system pip, which a
       fresh Debian or Ubuntu machine refuses as an externally managed
       environment.
     - serious
     - ``.ci/run`` builds a virtual environment in ``.venv``, installing
       python3-venv by apt where it is missing, and the Makefile takes its
       Python from it.
     - CI on a clean clone with an empty HOME
     - covered


4. Findings from the review of the third landing
------------------------------------------------

DR29 and DR36 came from measurement, DR30 from the analysis of DR29, and the
rest from a review of the third landing. They are kept with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 30 15 8

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - DR29
     - The first amplifier took 240 to 280 fJ per decision at tt after
       extraction, about 2 pJ for eight, ten times the four full-swing
       bitline recharges of the reference.
     - serious
     - A self-cutting current latch, with a budget of 90 fJ per decision at tt
       after extraction, SAEB and completion gate included and output latch
       excluded, held by the row ``sense_energy`` of the project.
     - ``benches/sense.sp`` in CI through the row ``sense_energy``:
       111.1 fJ at tt (``doc/budget.rst`` section 4.5), so the row stands
       in ``signoff/pending``
     - partly covered
   * - DR30
     - With eight decisions the energy ratio exceeds 1 for any shared energy
       once one decision costs more than about 11 fJ, so the energy row cannot
       be met at 32 rows.
     - serious
     - The energy row goes the out-of-reach way, and the datasheet gives both
       energies against rows with the crossing and the 0.60 point.
     - energy bench and rows curve (step 7)
     - open
   * - DR31
     - In the self-cutting latch a one-sigma threshold step on one
       cross-coupled PMOS of 0.42 / 0.25 moved the trip by about 0.27 of
       V_CS, so that pair alone would fail the offset row.
     - serious
     - The latch devices are sized from Monte Carlo runs of the whole
       amplifier: cross-coupled PMOS of 1.0 / 0.25 and cross-coupled NMOS of
       0.42 / 0.3.
     - the row ``sense_offset`` in CI, 50 samples at four corners: worst
       0.290 at ff_cold (``doc/budget.rst`` section 4.3)
     - covered
   * - DR32
     - The trip moves 0.25 to 0.49 of V_CS per fF on one output, so a small
       imbalance of the two outputs fails the offset row at ss_cold.
     - serious
     - The outputs carry the same fan-out and mirror-image wiring, and a check
       of the extracted netlist holds their wiring within 0.1 fF of each
       other. No trim is drawn.
     - ``rules/output_balance.py`` in ``make balance`` (0.035 fF in the run
       of the landing) with ``tests/test_output_balance.py``, and the trip's
       sensitivity at four corners (``doc/budget.rst`` section 4.4: 0.15 to
       0.40 of V_CS per fF)
     - covered
   * - DR33
     - The 90 fJ budget left out the completion gate, the drawn output wiring
       and the first read after standby, which costs more than back-to-back
       reads.
     - minor
     - The bench counts the completion gate and the drawn wiring, and takes
       the largest of a read of 1, a read of 0 and a read after 1 us of
       standby.
     - ``benches/sense.sp`` and ``tests/test_sense_bench.py`` (each read made
       the largest in turn, the latch's energy subtracted); 109.5, 110.5
       and 111.1 fJ for the three reads at tt
     - covered
   * - DR34
     - The crossing formulas left out the control that only the CS-ROM
       switches, which puts the crossing at about 190 rows at 90 fJ.
     - minor
     - The budget carries that control as the term D.
     - rows curve (step 7)
     - open
   * - DR35
     - With both outputs low the cross-coupled NMOS are off, so an output left
       high by a read of 1 would stay high and the next stored 0 would read
       as 1.
     - minor
     - A separate NMOS reset gated by SAEB on each output.
     - ``benches/sense.sp``, whose read of 0 follows a read of 1 and reads
       right at tt, ss_cold and ff_hot, and ``tests/test_sense_amp.py``
       (both outputs have their own reset)
     - covered
   * - DR36
     - The offset row sampled tt, ss_cold and ff_hot, but the first
       amplifier's nominal trip was highest at ff_cold, which went unsampled.
     - serious
     - The locked row samples ff_cold too.
     - the row ``sense_offset`` in CI at tt, ss_cold, ff_cold and ff_hot
       (``doc/budget.rst`` section 4.3)
     - covered


5. Findings from the read path
------------------------------

The findings below came from measurements on the extracted ``read_slice``
and from scratch probes of it while the read path was drawn. They are kept
with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 30 15 8

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - DR37
     - Found by measurement. With dummies of half the switch, V_REF ended the
       share 7.3 mV above V_IN at tt, 3.4 mV at ss_cold and 12.9 mV at
       ff_hot. The eight switches share V_REF, so each one leaves about 0.55
       of its channel charge on V_IN, and the dummies that assume an even
       split overcompensate V_REF.
     - serious
     - The switch is 0.175 um long, the V_IN dummy 0.195 um and the V_REF
       dummy 0.15 um, which share out the dummies' charge in that ratio.
     - the row ``read_path_share`` at tt, ss_cold and ff_hot, and the fault
       ``share_dummies_half_width``, which puts all three at 0.15 um and is
       caught at ff_hot
     - covered
   * - DR38
     - Found by a scratch probe. With CSB rising 20 ps before CS falls, V_REF
       ends 18.5 mV below V_IN at tt, because the dummies then draw charge
       through a switch that is still on. With CSB 20 to 40 ps late it ends
       2.0 to 4.2 mV above.
     - serious
     - The phase generator must never let CSB rise before CS has fallen,
       for example by taking CSB from CS through an inverter.
     - phase generator and read bench (step 5)
     - open
   * - DR39
     - Found by measurement. The first precharge device of 0.84 / 0.25 um
       recharged V_REF to only 1.42 V of 1.62 V at ss_cold in the bench's
       2.1 ns of precharge, and V_CS fell to 0.183 V.
     - minor
     - The device is 1.5 / 0.25 um, and V_REF reaches the supply in that
       time; V_CS is 0.224 V at ss_cold.
     - ``benches/read_path.sp`` at ss_cold; the fmax bench (step 5, DR23)
       will reject a period that leaves V_CS short
     - partly covered
   * - DR40
     - Found by measurement. In the slice V_REF holds about 63 fF against
       46 fF on one V_IN with its bitline, so V_CS is 0.248 V at tt against
       0.20 V and 32 mV from the top of the window at ff_hot, and the kick
       into V_IN is 0.53 to 0.58 of the kick into V_REF against 0.50 to 0.51
       in the offset bench's lumped path. The offset row, measured with that
       path, may then read the trip up to about 0.035 of V_CS too high.
     - serious
     - V_REF's wiring, which the macro's floor plan sets, is shortened or
       balanced by loads on V_IN, and the offset bench moves onto the
       extracted read path once a sample fits the 8 s of architecture 5.8.
     - listed in ``signoff/pending`` as a known weakness
     - open


6. Findings from the row path
-----------------------------

DR41 to DR43 came from measurement of the extracted row path. They are kept
with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 30 15 8

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - DR41
     - Found by measurement. The first address register took 0.56 to 0.84
       ns from CLK to Q and QB at tt with 8 fF on each output and 305 fJ a
       cycle with D held, against the 0.5 ns that architecture 5.5 leaves
       for the register and the column decode together and the hand budget
       of 60 fJ for the register and its clock. Its slave was written only once the
       buffered CK rose, and three clock inverters moved on every cycle.
     - serious
     - Every bit is clocked from CLK itself, and its slave is a set-reset
       pair on NMOS pull-downs with a CLK footer, so only the master takes
       CKB from one two-finger inverter. The register now takes 0.34 to
       0.58 ns at tt and 88 fJ a cycle with D held (851 fJ with every D
       toggling), still above both budgets (doc/budget.rst 7.4).
     - the rows ``access_time_row_path_low`` and ``_high`` and the energy figures of the row-path
       bench
     - open
   * - DR42
     - Found by measurement. With a minimum NAND2 as each group's gate, the
       word line reached 90 % at its far end 1.21 ns after WLE at tt and fell
       to 10 % 1.36 ns after WLE fell, against the third of the 1.5 ns
       evaluate phase that the rows ``access_time_row_path_low`` and ``_high`` leave for the rise.
       The gate drove the group inverter and the WLEB bus, about 21 fF, and
       the fall waited for its single PMOS.
     - serious
     - A two-finger NAND drives each group's WLEB. The far end now reaches
       90 % 1.03 ns after WLE at tt and falls to 10 % in 0.96 ns. The rise
       is still set by the two PMOS in series, and a single PMOS from VDD
       in each line cell would about halve it.
     - the rows ``access_time_row_path_low`` and ``_high`` at tt
     - open
   * - DR43
     - Found by measurement. With the tt schedule of the row-path bench
       (WLE 1.2 ns after CLK) at ss_cold, the row path of the second attempt
       read every read wrong, because WLE rose before the row decode, which
       took about 1.4 ns at tt alone, had settled.
     - serious
     - The phase generator must raise WLE only after the row decode has
       settled at every corner, by a replica of the register, predecoder
       and decoder path or by delay stages that slow with the logic. The
       bench stretches its cycle by 2.2 at ss, as architecture 5.5 does.
     - phase generator and read bench (step 5)
     - open


7. Findings from the array's primitives
---------------------------------------

DR44 came from a project issue on the primitives of the array. It is kept with
the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 30 15 8

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - DR44
     - rom_cell, dummy_column and array_strap had no pins, so no check read
       them alone.
     - minor
     - Every port is labelled in each top cell, and all three are checked
       alone.
     - each cell's drc, lvs and pex, and ``make wires``
     - partly covered
