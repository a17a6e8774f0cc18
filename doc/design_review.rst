Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked
through as a concrete case, and the plan was changed to fix it. No limit of the
specification was eased. The last column names the row, bench or run that covers
the finding; rows marked *not built yet* are on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 960 MHz a search started at mid-scale reads "early" at
       8Δ = 1.5T and locks there, so every step is 67.5°.
     - high
     - A guard lag stage on leaf 3 is compared with the reference by a second
       StrongARM. pd_guard high makes the FSM take the trial as too large.
       The guard holds while Δ < T/4, so Δ at the bottom of the trim span is
       kept below 240 ps.
     - pd bench row ``pd_wrap``, stage row ``stage_guard_range``, the
       ``function`` row at ss_cold, and the fsm bench's guard cases with the
       model (``fsm_bench``).
   * - R2
     - A gate-on-node nfet varactor loads falling edges only, so single-inverter
       stages alternate steps of about 30° and 15°.
     - high
     - Every stage has two inverting nodes per side with half the varactor
       area on each, so every step holds one rising and one falling transition.
     - stage row ``stage_rise_fall`` and the per-step printout of top.
   * - R3
     - With one cal_clk period to settle, six codes of a 128-code step are
       still unsettled at ss_cold and the search ends up to 6 LSB off.
     - high
     - Each trial is sampled two edges after it is applied. τ ≤ 2.4 ns at
       ss_cold.
     - dac row ``dac_settle`` and the code sequence printed by top.
   * - R4
     - Keeping the largest code whose step is too small leaves up to one LSB,
       a wrap error of 0.9° at ss_cold.
     - high
     - A half-LSB section of the ladder is switched on at cal_done.
     - dac row ``dac_half_lsb``, and the fsm bench over a sweep of targets
       (``fsm_bench``).
   * - R5
     - An offset common to the replica, reference and StrongARM moves the two
       wrap steps by 7/8 of it, and the row must hold in all eight samples.
     - high
     - The mean is budgeted at 0.8°, with σ(e) ≤ 3.5 ps from upsized detector
       inputs.
     - pd row ``pd_offset`` over eight samples, and the ``mismatch_rms`` row.
   * - R6
     - Sizes chosen for mismatch put 2.2 pF on vctrl and draw 15.5 mA.
     - high
     - Dummy taps are bare inputs, the ladder's output resistance is near
       0.7 kΩ, and the current budget is 15.0 mA.
     - ``supply_current``, ``dac_settle`` and ``mismatch_rms``, all on the same
       sizes.
   * - R7
     - At ss_cold no part of the swing inverts the varactors once vctrl is
       above about 0.81 V, so half the codes are dead.
     - medium
     - The DAC's span is set to the varactors' live range.
     - stage row ``stage_dead_codes`` at every corner.
   * - R8
     - A lag edge is slower and adds delay to the next input. The steps stay
       equal only if the output buffers and detector inputs add the same.
     - medium
     - out_buf and each phase_det input begin with a copy of a tree stage
       under a tree-stage load.
     - rows ``buf_carry`` and ``pd_carry``.
   * - R9
     - Weighting trip-point noise by the time in transition reads two to four
       times low.
     - medium
     - Edge variance is the full-band noise at the trip point over the slew
       rate squared, with the white part scaled to the band and the flicker
       part taken in band.
     - tests/test_jitter.py (white source of known density) and the
       ``jitter`` row.
   * - R10
     - Faults planted on top or mismatch rows would rerun the longest benches
       and overrun the CI budget.
     - medium
     - Circuit faults aim at block-bench rows.
     - the planted trim_dac fault and the CI time recorded in the README.
   * - R11
     - rst_n low for 4 ns never meets a clock edge, so the search starts from
       code 0.
     - low
     - rst_n is held low for three cal_clk periods, and the FSM resets
       asynchronously to code 256.
     - top's code sequence, and the fsm reset test (``fsm_reset``).

Second review
-------------

These cases came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At power-up the FSM can decide bit 8 before the receiver delivers
       edges, from the detector latches' power-up state, and never revisit it.
     - high
     - The datasheet requires rst_n to stay low until 100 ns after the supply
       and the LO are valid, which is the ``rx_startup`` limit.
     - ``startup`` bench for the receiver alone, and the ``top_from_ramp``
       run outside CI, which steps the supply from 0 in 10 ns, releases rst_n
       116.8 ns later and ends on top's final code at tt and 960 MHz. The
       other corners were not run from the supply step.
   * - S2
     - A half-LSB settling residue after the 128-code step rejects a correct
       trial, so a part whose ideal code is 128.4 ends at 127.
     - medium
     - Bits 7 and 6 get a third cal_clk period each, so the search takes
       23 cal_clk edges, about 180 LO cycles from the release.
     - ``cal_time`` and the code sequence printed by top.
   * - S3
     - The supply budget leaves out the tree-stage copies at the head of the
       sixteen output buffers and their loads, about 1 mA more.
     - medium
     - out_buf is budgeted with its copy, taper and load, and measured.
       cal_fsm's current from the flow's power report is added beside idd_ma.
     - ``supply_current``, and cal_fsm's 0.13 mA from the flow bench, given
       beside it in the README and the datasheet.

Review of the first circuit
---------------------------

These cases came from a review of the landed first circuit, with short benches
run against it and its sign-off run repeated on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - At ss_cold and 960 MHz the guard at 4Δ flips where pd_early wraps
       (8Δ = T), so both read too small in a narrow window and the search
       locks at steps of 45°.
     - high
     - The guard moves to leaf 4 plus a lag stage (5Δ). The combined
       decision then reads too large over one interval from T/16 to T/4, and
       each threshold of one comparator lies at least T/80 in Δ inside a
       too-large interval of the other.
     - ``pd_sweep`` (wrong decisions over the whole trim span, every corner),
       ``pd_wrap``, and ``function`` at ss_cold and 960 MHz.
   * - R13
     - A lag stage driven by a lag stage is about 2.9 ps longer, a term that
       does not fold into Δ (steps of 21.5° to 23.7° at tt). The single-sided
       copies in out_buf and phase_det carry 0.8 to 1.6 ps unlike a tree stage.
     - high
     - The lag stage makes its step on its inner node, with a small
       varactor on its output, and the lead stage carries none. Inside the
       lag chains the dummy inputs are wider, because a lag stage's input
       draws less Miller charge than a lead stage's. out_buf is one
       differential buffer per leaf pair, with cross-coupled pairs on its
       drivers and outputs that pass on a lag edge's slew as a tree stage
       does, and every detector input pair starts with a differential
       stage_lead under a two-input load.
     - ``stage_driver`` (unmet at ss_cold, 0.42 ps), ``buf_carry``,
       ``pd_carry`` and the steps of top.
   * - R14
     - The reference ramp drives two clocked StrongARM inputs, the others
       one, which gives a nominal offset of +1.71 ps at tt and a wrap step of
       24.6° at ss_cold and 860 MHz.
     - high
     - Three StrongARMs in a ring, so every ramp drives one left and one
       right clocked input. Their latch pairs are LVT devices, so that a
       balanced input resolves before precharge at ss_cold.
     - ``pd_offset_nominal`` at every corner (unmet at ss_cold, 0.45 ps),
       and the wrap steps of top.
   * - R15
     - The mismatch bench read its trials and final phases while the
       receiver's bias was still settling, and with no mismatch ended on code
       200 against top's 207.5 with 1.29° rms.
     - high
     - The search runs as one transient that stops, alters the code and
       resumes, on a settled receiver.
     - The mismatch bench against top at tt, with no mismatch and on two
       samples with the same seeds (design note on the mismatch bench's
       settling).
   * - R16
     - 17 sweep points give 32-code intervals, too coarse for the dead-code
       and slope rows.
     - medium
     - The stage bench sweeps at least 65 points.
     - ``stage_dead_codes`` and ``stage_slope``.
   * - R17
     - With a 1 µs supply ramp the start-up figure reads 0 ns for anything
       faster than 370 ns and never looks at the bias.
     - medium
     - vdd steps in 10 ns, a second case has the LO 200 ns late, and
       settle_ns runs from valid supply and LO to full swing with the bias
       within 20 mV, unclamped.
     - ``rx_startup``.
   * - R18
     - The DAC bench loaded vctrl with a capacitor, not with the varactors
       that switch at f_LO and follow the MOS corner.
     - medium
     - The dac bench loads vctrl with the tree, the detector and the output
       buffers switching at 960 MHz, and judges the per-period average of
       vctrl. Linearity, span and the half-LSB step move to a static bench.
     - ``dac_settle``, with the ripple printed.
   * - R19
     - The unit tests never fed the worst-of picks or the current window
       unequal values, nor code bits changing after release.
     - medium
     - Tests of unequal duties in both orders through the top figures, a
       current that differs inside and outside the window, and a calibration
       time read from the last code change.
     - ``make test``.
   * - R20
     - A top run took 46 to 50 CPU minutes against 20, and CI about 80
       minutes on 8 cores.
     - medium
     - ``.options klu`` at the default reltol, with the 5 ps step cap.
     - The CPU time of each top run, recorded in the README.
   * - R21
     - The detector's latches change at a latency that moves by more than a
       period over the corners, so no cal_clk phase keeps clear of them.
     - low
     - No window is needed, since a latch only toggles within the detector's
       noise of the lock. The pd bench prints the latency.
     - The pd bench's latency, and the fsm bench with a random decision near
       the lock (``fsm_bench``).
   * - R22
     - The current budget was not redone for the differential copies.
     - high
     - The detector's ramps and StrongARMs stop once half is set, which
       saves 0.84 mA at tt, and the current table is redone from a
       per-block split measured on the repaired circuit.
     - ``supply_current`` and the split in the README.
   * - R23
     - The top run's budget was set at 960 MHz, and an 860 MHz run is about
       10 % longer.
     - medium
     - The budget is set at 860 MHz, and the run ends 15 LO periods after
       the last trial, enough for the window.
     - The CPU time of each top run, recorded in the README.

Review of the drawn tree and of the plan's changes
--------------------------------------------------

These cases came from a review of the first drawing of the tree in the sign-off
run, and of the plan's changes that answer it. The last column names the run that
now covers each; where the fix is not complete, the row stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - tt, 960 MHz, first drawing: 2.27 pF on the switching nets (stage
       outputs 19 to 43 fF), 3.9 mA of C·V·f, idd 20.02 mA, edges at half the
       schematic's rate, and a table of widened runs that held at some
       corners only.
     - high
     - A second drawing: one stage cell for both types with local wiring,
       placed in columns by depth, no balance table. It carries 0.82 pF
       (outputs 4.5 to 12.2 fF, inner nodes 6.2 to 7.9 fF) on 15,874 µm²,
       short of the 0.5 pF, 6 fF and 10,000 µm² targets.
     - The layout note's net table, ``supply_current``, ``mismatch_rms`` and
       the tree rows on the extracted tree. Still open in signoff/pending.
   * - R25
     - The lead stage carries no varactor, so the varactor ratio is
       undefined and twin outputs carry different devices.
     - medium
     - The lead stage carries 0.42 x 0.5 µm nfet varactors on its inner node, a
       ratio of 50 to the lag's 10.4 µm², stated beside the devices.
     - The stage rows at every corner and crossing (crossings note).
       ``stage_driver`` is missed for the reason of R34.
   * - R26
     - ss_cold, 860 MHz: vctrl's ripple (65 mV) moves the tree's steps by
       up to 1.5 ps, 8.55 ps of spread against 2.38 ps pinned, top's pattern.
     - high
     - The tree bench takes vctrl from trim_dac at each corner's lock, found
       by the bench itself, at 860 and 960 MHz. The ripple's effect is cut
       by the lag stages' low-pass (R34).
     - ``tree_pn_step`` and ``tree_step_spread`` at both band edges, and the
       vctrl ripple note (trim_dac against pinned).
   * - R27
     - rx_skew, rx_loop and startup loaded lo_rx with two first-stage inputs
       and read the skew at its outputs.
     - medium
     - lo_rx drives the input stage and the tree's first pair, and rx_skew
       reads the skew after the input stage's keepers. The larger receiver,
       run in top and mismatch with the present reset, is in use.
     - ``rx_skew``, ``rx_stability``, ``rx_startup``, and the receiver skew
       note. rx_skew stays open at 0.91 ps.
   * - R28
     - ff, −40 °C, 1.98 V, 860 MHz: the stage reached T/16 by 0.7 ps at the
       bottom of the span.
     - medium
     - The lag's inner varactor grew by the lead stage's area and 4 %.
     - Stage bench at the crossing, 79.4 ps against 72.7 ps (crossings note),
       and the tree bench there (lock at code 373.5).
   * - R29
     - Pending gave pd_offset_nominal's best figure as 0.391 ps against a
       note that read 0.12 ps, and called rx_skew out of reach while a
       meeting design existed.
     - medium
     - Every reason in signoff/pending was rewritten from its note's runs.
     - signoff/pending, read against the notes at this landing.
   * - R30
     - cal_time is a constant of the RTL, and the ladder's settling after the
       last trial is judged nowhere in top.
     - low
     - cal_time stays the last code edge, as the specification words it,
       and the README and the datasheet say so. dac_settle steps both ways.
     - ``cal_time``, ``dac_settle``.
   * - R31
     - Leaves 1, 2, 3, 5 and 6 drive an open dummy, leaf 0 a lead input and
       leaves 4 and 7 lag inputs, which draw the least Miller charge.
     - low
     - The leaves' dummies are 0.95 times the stage input's width, the
       level-1 lead chain's 0.94 times, and the taps' outputs take no
       dummy. Leaf 0 still drives the reference's lead input.
     - ``tree_step_spread`` at both band edges, and the tree leaf-load note.
   * - R32
     - Mirrored subtrees lengthen one polarity's branch runs and skew the
       N leaves.
     - high
     - Every cell is placed by translation. P and N outputs differ by 0.03
       to 0.14 fF; the dummy rows and columns at the edges are not drawn.
       The N half still runs 0.7 to 2.4 ps early on the extracted tree.
     - The layout note's net table, ``tree_pn_step``, and the wrap step in
       ``step_error``. Still open in signoff/pending.
   * - R33
     - The current table undercounted the plan's own changes.
     - high
     - The table is rebuilt from measured block figures (README and the
       supply current note), with each change costed. The larger receiver
       costs 0.26 mA.
     - ``supply_current``.
   * - R34
     - The ripple fix could not reach its budget by capacitance, and shared
       the settling headroom with a cheaper ladder.
     - high
     - Each lag stage takes vctrl through 1 x 6 µm of res_high_po onto a
       5.5 x 5.5 µm MIM. The ladder's resistance falls from 0.65 to
       0.39 kohm so that the 128-code step still settles both ways. The
       stage's own kick now depends on its driver, and stage_driver grows.
     - The vctrl ripple note, ``dac_settle``, ``stage_driver``.
   * - R35
     - The lag's output varactor on the lead stage would undo the driver-term
       balance.
     - medium
     - The lead stage's varactor sits on its inner node only.
     - ``stage_driver`` (open, R34).

Review of the operating conditions
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - A code held after temperature or supply moves leaves the step row.
     - low
     - The datasheet says the code does not track them and asks for a new
       reset after either changes.
     - The datasheet, Operation and timing.
