LOGAB design review
===================

The architecture was reviewed before any circuit existed (R1 to R9), the first cut was
reviewed on its schematic at four corners (R10 to R13), the drawn channel was reviewed
together with the architecture of the modes (R14 to R29), and the complete sign-off was
reviewed (R30 to R36). A second review of the architecture found the case of the dead
shorting switch (C1), and a review of the documents two statements wider than their
runs (D1). Each finding below gives the case that fails, its severity, the fix or the
reason for none, and the test or run that covers it.

Severity is *high* where a binding row or the patient's safety fails, *medium* where a
project row, a budget or the sign-off's own check fails, and *low* where only the margin
or the record suffers. Commands run from the repository root. "The sign-off run" is
``signoff run signoff/logab.toml`` (the README's test command, run by CI). A corner
argument ``C`` stands for each of tt, slow_cold, slow_hot and fast_hot. Figures are on
the extracted core unless they say otherwise.

Open findings stand in ``signoff/pending`` with their reason, and ``.ci/run`` prints
that list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 32 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The short switch had the mirrors' off polarity, so it closed during both phases
       (12.5 uA of 75 uA reached the load). The NMOS x10 off line had no source.
     - high
     - Control wiring in ``ip/logab_channel.sp``: ona_b and ona from LS(anod_en), onc
       and onc_b from LS(cath_en), shortg from LS(short_en).outb.
     - Pulse and residual benches print the short switch's current in each phase
       (under 0.006 nA) and the largest device voltages. The planted fault
       ``tests/faults/onc_wrong_polarity.patch`` fails ``spec:imbalance``. With the
       switch drive of R14 the largest sg13_hv voltage of any kind, raw edges
       included, is 3.22 V (a bias diode's Vds at fast_hot, ``hv_vmax_v``), so the raw
       edge peak of 3.548 V is gone.
   * - R2
     - Bridges referenced to ground: every enable read high and LV gates saw 2.5 V.
     - high
     - Every bridge is ``%vd(line vss)`` with out_low 0 and out_high {vlogic}
       (``benches/common/sequencer.inc``).
     - Pulse bench: ``logic_low_max_v`` and ``logic_high_min_v`` at every corner.
   * - R3
     - Systematic imbalance shares added to 2.2 % against a 1.5 % target.
     - medium
     - Shares re-split. The per-term bench replaces fold, PMOS x10 and NMOS x10 in turn
       by ideal blocks.
     - ``signoff sim signoff/logab.toml terms --corner C --samples 0``; the pulse
       bench's ``imbalance_signed_pct`` at every corner.
   * - R4
     - Mismatch sized at typical gm/Id and blind to the per-instance W and L draw:
       sigma 1.03 %, 3 sigma 3.1 %.
     - high
     - DAC units 2u/24u as separate instances, PMOS x10 units 30u/4.5u, NMOS x10 units
       20u/10u, in strong inversion (design notes 14, 17, 18).
     - ``signoff sim signoff/logab.toml mcterms --corner slow_cold --samples 100``
       (rows ``mcterm_*_sigma``) and the locked mismatch row
       ``imbalance_mismatch`` (``make mc VRAIL=1.35``).
   * - R5
     - The worst compliance is hot at the low rail, and no locked corner was.
     - high
     - Corner slow_hot in the lock. Wide, short cascodes biased by wide-swing replicas.
     - Knee bench at every corner, project row ``knee_margin`` (>= 50 mV).
   * - R6
     - The electrode's start was undefined, so a leakage divider set it.
     - medium
     - ``.ic`` 0 V on elec and the capacitor in every deck. The sequencer holds
       short_en high in reset and idle.
     - Every bench prints ``vcap_t0_uv``. The power-up bench (project row
       ``powerup_drain``) starts the capacitor at +0.5 V.
   * - R7
     - Codes came straight from outside, so a code change between phases gave 6.7 %.
     - high
     - The sequencer latches the code and times at ``start``. The configuration
       register refuses words whose phase charges differ.
     - RTL bench ``sh tb/run_seq.sh`` (row ``seq_failures``): codes change at random
       while busy.
   * - R8
     - Source-rail drops were invisible to a capacitance-only extraction (about 0.17 %
       a mirror).
     - medium
     - Kelvin tap of each input unit at its output group's centre, 4.8 um Metal2 rails,
       each unit's source resistance written by ``make layout``.
     - Rail-drop bench (project row ``rail_drop_ratio`` <= 0.1 %).
   * - R9
     - After reset a zero phase width wrapped to 255 ticks (191 nC).
     - high
     - Reset holds a legal word, ``start`` is ignored until a good word is held, and
       counters never wrap.
     - RTL bench: start right after reset, zero and largest fields, start while busy.
       The planted fault ``tests/faults/seq_count_wraps.patch`` fails
       ``spec:seq_failures``.
   * - R10
     - Every phase recharged its mirrors' gate lines from the rail, so the imbalance
       grew as 1/(code x width): 2.7 % at code 1 and about 2.9 % at code 15 with
       one-tick phases.
     - high
     - Gate lines are never switched. Each x10 output is switched between its bottom
       units and cascodes, with a dump path while off, and each DAC runs from one tick
       before its phase (design notes 8, 18, 21).
     - Linearity bench (project row ``imbalance_every_code``), tick bench (rows
       ``imbalance_tick``, ``imbalance_tick_code1``). The planted fault
       ``tests/faults/gate_lines_to_rail.patch`` fails ``spec:imbalance_tick_code1``
       (1.6e7 % at slow_cold, where its cathodic phase delivers no charge, design note 36).
   * - R11
     - DAC units near weak inversion share vss with the NMOS x10 return (about 0.13 %
       per ohm). The DAC pair's mismatch was one DAC's figure.
     - medium
     - Units in stronger inversion (the split-lead figure is now 0.089 % per ohm at
       tt). The integration rule (replica among the units,
       DAC_A and DAC_C interleaved, local vss joined once away from the NMOS x10
       return) is in the DAC's header and the README.
     - Rail-drop bench (``vss_sens_shared_pct_per_ohm``) and mismatch-terms bench
       (row ``mcterm_dac_pair_sigma``). The array is drawn as the rule says
       (``logab_dacbias``, design note 43) and passes its own sign-off
       (``signoff/logab_dacbias.toml``: DRC, LVS, extraction, LEF, row
       ``dac_pair_ratio``, planted fault ``tests/faults/dac_unit_wrong_length.patch``
       caught by LVS). The channel's benches simulate it extracted (design note 45).
       The rail-drop bench holds the drawn cell on one lead: the lead it shares with
       the NMOS x10 return moves the imbalance by 0.0002 % per ohm at tt
       (``vss_sens_drawn_shared_pct_per_ohm``). The resistance of its own bus needs
       an RC extraction and is pending as ``review-R11-drawn-bus``.
   * - R12
     - The NMOS x10 knee sat 30 to 60 mV from the full-scale swing at slow_hot by hand.
     - high
     - NMOS x10 units resized in strong inversion under the wide-swing bias.
     - Knee bench at every corner (row ``knee_margin``).
   * - R13
     - 1.37 uA at code 0 at fast_hot (0.27 LSB), from off cascodes at Vgs = 0.
     - high
     - Off units steer into an LV dump cascode, and a DAC with every bit low is off
       (design note 15).
     - Linearity bench: project row ``code0_current`` (<= 0.1 LSB).
   * - R14
     - At fast_hot the output and dump switches, their replicas and the level shifters
       hold \|Vgs\| = 3.30 V on devices of L 0.4..0.45 um, with raw edges to 3.55 V. The
       process specification rates sg13_hv VGS at 3.3 V for L of at least 0.6 um (NMOS)
       and 0.5 um (PMOS).
     - high
     - The PMOS x10 switch lines swing ret..vdd and the NMOS x10 lines vss..ret
       (``ip/logab_lvshift.sp``, level shifters ``logab_lvshift_hi`` and
       ``logab_lvshift_lo``); the short switch (L 0.5 um) is driven vss..vdd by a
       stacked driver whose devices each see about one rail (design notes 29, 30).
     - Pulse bench, project row ``hv_vgs_max`` (largest raw \|Vgs\| or \|Vgd\| of
       any sg13_hv device, <= 3.3 V) at every corner.
   * - R15
     - Complementary switch lines are kicked past vdd at the cathodic edges (onc_b
       +248 mV at fast_hot): small output inverters, overlapping drives.
     - medium
     - Drivers sized for each group's gate load, a MIM capacitor on every NMOS x10
       line (design note 31). Each group's switch and dump change make before break
       rather than with non-overlapping drives (design note 33), which stays open in
       ``signoff/pending`` as review-R15-nonoverlap.
     - Pulse bench, project row ``line_overshoot`` (<= 50 mV) at every corner; the
       lvshift bench prints the make-before-break intervals.
   * - R16
     - Each x10 mirror is one row about 290 um long, so a quadratic gradient does not
       cancel.
     - medium
     - Each mirror's bottom units are single fingers in a three-row array with a ring of
       dummies, centred on the input unit for every range (design note 48).
     - ``tests/test_layout_centroid.py`` (input and output centroids within 1 um in x
       and y for each mirror and range: 0.000 um); ``signoff/logab_core.toml`` (DRC,
       LVS, extraction, LEF, row ``core_imbalance``) and every row of
       ``signoff/logab.toml`` on the redrawn core in the CI run.
   * - R17
     - The rail-drop model is a star, about 3 times low at the farthest unit.
     - low
     - A ladder model in ``layout/core_plan.py`` writes each unit's resistance into
       ``benches/common/core_rails.inc``.
     - Rail-drop bench, row ``rail_drop_ratio``: 0.0003 % at tt on the ladder values
       (design note 48).
   * - R18
     - The model read a committed card that CI never refit, so no circuit fault could
       move a model figure.
     - medium
     - The model bench simulates the blocks at its own corner (DAC code sweep, mirror
       ratio, conductance and knee from DC sweeps of the extracted core, edges from one
       short transient, the short switch), fits, then compares and runs 600 frames.
       ``make model`` runs the same code and writes the committed card.
     - Model bench in the sign-off run (rows ``model_charge``, ``model_drift``,
       ``model_drift_growth``, ``imbalance_model``): charge error at most 0.017 %
       and the model's own imbalance at most 0.026 % over the four corners. The
       planted fault ``tests/faults/nmirror_unit_on_input.patch`` (an NMOS x10 unit
       wired to the input) fails ``spec:imbalance_model`` (121.97 % at tt, ``signoff sim
       signoff/logab.toml model --corner tt`` on a copy with the fault; the layout
       script refused its build in the first sign-off run of stage 5, design note 36).
   * - R19
     - Three of the four kinds of planted fault were missing, and ``signoff/pending``
       listed none.
     - medium
     - Faults in the layout, in the logic and in a circuit that moves a model figure,
       beside the four circuit faults. Pending lists every part not built.
     - The stage-4 sign-off run's faults check: 7 of 7 caught in ``signoff/logab.toml`` (four
       circuit faults, ``nmirror_unit_on_input``, ``seq_cc_no_reset``,
       ``seq_count_wraps``) and 1 of 1 in ``signoff/logab_core.toml``
       (``core_dummy_on_output``, a dummy wired as a unit, fails ``lvs``). The first
       stage-5 run caught 5 of 7; the two it missed are mended (design note 36).
   * - R20
     - ``make typ``, ``make corners`` and ``make mc`` stopped on a fresh clone with no
       drawn core.
     - medium
     - Every target builds what it needs (the GDS, the osdi, the co-simulated logic)
       and says in one line what it lacks.
     - ``.ci/run`` runs ``make typ`` on the clean clone before ``make test``.
   * - R21
     - The RTL bench compared two-state fields, so X in reset read as 0. STA had no
       derate.
     - medium
     - Four-state compares and an unknown-value check on every output in reset and
       after. STA with early 0.95 and late 1.05 at both corners.
     - The planted fault ``tests/faults/seq_cc_no_reset.patch`` (an output X in
       reset) fails ``spec:seq_failures``. The flow bench's STA log prints the derate
       and the bench fails without it. Hold slack 0.097 ns, setup slack 7,994 ns
       (``make seq``).
   * - R22
     - Seven pick-the-worst figures were tested in one order only.
     - low
     - Tests with the larger value in each operand, both orders.
     - ``python3 -m pytest -q tests``. Each of the seven mutations fails a test.
   * - R23
     - Undrawn inter-block nets had no wire load, and the logic lines came from ideal
       1 ns bridges.
     - medium
     - Estimated wire capacitances in ``ip/logab_channel.sp``, each with its route
       length. Every logic line reaches the channel through the kit's
       ``sg13g2_buf_1`` after its bridge (``benches/common/drivers.inc``).
     - Every co-simulated bench and the rails bench run with the buffers, and every
       row stays met. The pulse bench prints ``cv_diff_pc``, the capacitor's charge
       when shorting starts less the windowed Qa - Qc (at most 0.024 pC). The core
       bench feeds its inputs through a cascode's output resistance and its switch
       lines through a level shifter's. The rails and the 5 uA reference are still
       ideal sources (the reference has its 10 kOhm pad resistor).
   * - R24
     - CI cost 188 to 248 CPU-min on 8 cores before any mode.
     - medium
     - Cost cut at its causes: the extracted core's fingers merged into the
       schematic's devices (``make netlists``), no stress data saved in a mismatch
       sample, shorter idle spans in the pulse, linearity and tick benches. No row,
       corner or sample count is cut.
     - Clean-clone CI (``bash .ci/run``, commit 97c1857) under ``/usr/bin/time -v``:
       114.9 CPU-min, 21.4 min on 8 cores. Pulse Monte Carlo about 30 CPU-min,
       linearity about 17. After the switch drive of stage 5 the clean-clone CI of commit
       db33656 took 398 CPU-min and 59.9 min on 8 cores; that of commit ded13d6, with
       the three drawn blocks' own sign-offs, 261 CPU-min and 42.8 min; that of commit
       780dc24, with every leaf extracted and the comparator's mismatch run, 295 CPU-min
       and 47.6 min, still over the budget (``signoff/pending``, ci-budget).
   * - R25
     - Sampling the balancing comparator during back-to-back corrections reads I x R,
       so corrections alternate.
     - high
     - Each correction tick is followed by a quiet tick, and the comparator's flags are
       taken only at the edge that ends a quiet tick (``rtl/logab_seq.sv``).
     - RTL bench (``make seq-bench``: corrections without a quiet tick, or taken after
       one, fail it; a hand-planted copy sampling at the correction's end failed it).
       The loop through the transistor channel is pending as
       ``mode-active-balancing``.
   * - R26
     - Ranges in CI at four ranges would add about 370 CPU-min.
     - medium
     - The ranges bench is one transient a corner through the four ranges; each
       range's mismatch comes from the mismatch-terms bench's operating points in one
       run of 100 samples; INL, DNL and full scale of each range come from the rangedc
       bench's operating points (128 a corner); the locked pulse Monte Carlo stays at x10.
     - Rows ``ranges_imbalance_x10`` .. ``ranges_imbalance_x1``, ``ranges_inl_*``,
       ``ranges_dnl_*`` and ``ranges_fs_*`` at every corner and
       ``mcterms_imbalance_x10`` .. ``mcterms_imbalance_x1`` at slow_cold; the CI time
       in ``signoff/pending`` (ranges 1,029 s and rangedc 402 s of run time in the CI
       run of commit a08657b).
   * - R27
     - K = 16 corrections could not hold a 5 % part at 250 us phases.
     - medium
     - K is word bits [79:72], reset 32; reaching it ends the window with ``bal_err``.
       The datasheet gives the corrections a 5 % part needs (about 0.05 x code x
       ticks), so K = 255 covers every accepted word.
     - RTL bench case with K reached; the routed netlist runs a mode-2 window to K = 4.
   * - R28
     - Both window flags at once made corrections alternate; idle short_en ignored the
       mode.
     - medium
     - Both flags at once end the window with the sticky ``bal_err``; idle short_en
       follows the mode (low in mode 2) and reset always shorts.
     - RTL bench cases for both flags, every mode, a mode written while busy, and
       reset.
   * - R29
     - A deselected range group loads the gate line more at x1, so the one-tick preset
       settles slower.
     - medium
     - The short-phase row held at x1.
     - Ranges bench, project row ``ranges_tick_x1_code1`` (code 1, one-tick phases at
       x1, <= 3 %) at every corner.
   * - R30
     - The configuration register accepts phases past compliance: +8.8 % at 100 ticks,
       code 15, slow_hot.
     - high
     - The register refuses a word whose phase would take the specification's electrode
       past 0.99 V (code x range gain x (100 + ticks) above 19800), 50 mV inside the
       NMOS x10 knee at slow_hot and 1.35 V (err[5]). The datasheet gives the longest
       accepted phase at each code and range and says that a heavier electrode shortens
       it.
     - RTL bench (``make seq-bench``: both sides of the limit at every code of x10 and
       x5, and a sweep of every range, code and width; the routed netlist sweeps all
       16,320 words); long-phase bench, row ``imbalance_longest_phase`` at slow_hot
       (0.056 % at 32 ticks, code 15, x10, ``signoff sim signoff/logab.toml longphase
       --corner slow_hot --samples 0``).
   * - R31
     - The specification's corner crossings were never run.
     - medium
     - ``make crossings`` runs each block's shortest bench (pulse, knee, lvshift, short,
       rangedc, raildrop, powerup) at ff, 70 C and 1.35 V and with the 1.2 V rail at
       1.08 V (slow_cold) and 1.32 V (fast_hot), outside CI; slow and cold is the locked
       corner slow_cold.
     - The target's run, design note 50. Passives against transistors needs a corner of
       its own and is pending as ``review-R31-passives``.
   * - R32
     - The model's edge run and the level shifter's unit bench drove the IP from ideal
       sources.
     - low
     - The switch drive's unit bench (``benches/unit/lvshift.sp``) and the model's edge
       run (``benches/model/edges.sp``) drive the channel's logic pins through the kit's
       ``sg13g2_buf_1``.
     - lvshift bench; model bench (rows ``model_charge``, ``imbalance_model``). With
       the buffers the model's charge error at tt moved from 0.01294 to 0.01296 %
       (``signoff sim signoff/logab.toml model --corner tt,fast_hot --samples 0``).
   * - R33
     - Every transistor row is met with only the core extracted, and nothing said so.
     - medium
     - Every leaf is drawn and the channel's benches simulate their extracted netlists
       (design notes 45 and 47). The short switch's two rows run its schematic
       (``benches/unit/short.sp``), and the README's table says so. The kit's buffers
       in the benches are schematic, so signoff's table still says "on the schematic".
     - ``signoff/logab.toml`` (three ``[[cell]]`` entries with ``layout``) and the
       README's results table.
   * - R34
     - ``make test`` stopped after a failed pytest; ``make mc VRAIL=1.350`` was refused;
       no row judged the flow's routed violations.
     - medium
     - ``make test`` runs pytest and both configurations whole and fails at the end;
       ``make mc`` reads VRAIL as a number; the flow bench's ``drv_violations`` has a row.
     - CI log; ``make mc VRAIL=1.350``; row ``flow_drv_violations``.
   * - R35
     - Records named a path outside the project and stale figures.
     - low
     - Project terms only: no file names a path outside the project or cites the plan
       or a session; the stale figures (design notes 7 and 19, the DAC's vss
       sensitivity, the R15 kick in ``signoff/pending``) now name their runs.
     - Reading of the repository (``grep`` for the plan, sessions and outside paths).
   * - R36
     - The undrawn blocks' own long nets carry no estimated wire load.
     - low
     - Moot: every leaf is simulated extracted (design notes 45 and 47). The estimated
       loads stay only on the routes between the blocks.
     - The channel's benches on the extracted blocks.
   * - C1
     - The residual row passed with a dead shorting switch: a nominal pulse leaves under
       1 mV without any shorting.
     - high
     - The residual bench runs three channels from 0 V and +/-3.75 mV (the charge a
       part at the 5 % limit leaves).
     - Row ``residual``. The planted fault ``tests/faults/short_never_on.patch`` fails
       ``spec:residual``.
   * - D1
     - The committed model card predated the redraw; the power-up figure read as 8 ms
       after power-up, not of shorting.
     - low
     - Card refitted by ``make model``; note and row say "after 8 ms of shorting".
     - ``make model`` (its card equals the model bench's).
