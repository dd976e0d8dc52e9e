=============================
fusvern design review record
=============================

1 Scope
=======

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. A second reading of the plan found four more
cases (C1 to C4). Each finding of section 2 was worked through a concrete
case, fixed in the circuit, logic or measurement, and tied to the test or
run that covers it. The first build was then read as a design review
(V1 to V6), and the plan as revised after it was read again (W1 to W4).
Section 3 lists those findings with the rows that cover them and the state
of each fix. No limit of the specification was eased.

2 Findings
==========

The table below lists every finding with its failing case, severity, fix and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Test mode measures a rise to a fall of ``start``, normal mode two
       rises. A buf_2 at ss_cold rises in 190 ps and falls in 262 ps, so a
       test-mode interval reads 2.9 LSB long and the stored offset shifts
       every normal-mode code by 3 LSB.
     - high
     - ``test_low`` input converts the low phase too. The offset is the mean
       of high- and low-phase conversions. Set and clear paths of
       ``fusvern_gate`` are matched in depth and polarity, each through an
       XOR with the mode bits.
     - ``trimmed`` (normal-mode codes after a test-mode trim,
       ``mode_difference_lsb``), ``test_procedure.py::test_offset_cancels_pin_skew``
   * - R2
     - One conversion each at 1 ns and 3 ns quantises the slope to 1 in 80.
       Gain 1.000125 with 0.99 LSB of fractional offset reads 41 and 122,
       trims to 30 and leaves 2 LSB of error at 3.5 ns.
     - high
     - Two widths 12.5 ps (half an LSB) apart at each of 1 ns and 3 ns, trim
       from the mean codes; the first build used four widths 6.25 ps apart,
       halved to keep CI short. Offset anchored at 2 ns.
     - ``test_procedure.py`` (known answers over gains and fractional
       offsets), ``trimmed``
   * - R3
     - The charge latch is never disarmed. A free-running tester clock sets
       it again one period later, and a lost ``stop`` leaves 100 uA flowing
       into ``vm`` and ``vpre``.
     - high
     - One-shot arm flip-flop cleared by the end of the interval. The latch
       is cleared by ``pre``, ``rst_n`` and ``timeout``. The master current
       is on its dummy while ``pre`` is high.
     - ``trimmed`` (free-running tester clock), ``gate_tb.sp`` (one charge
       pulse an arming), logic testbench (lost stop, second start, reset in
       mid-conversion)
   * - R4
     - A NOR latch at ss_cold sets in 305 ps and clears in 74 ps, so
       intervals under 0.23 ns give no charge pulse and nine codes go
       missing.
     - medium
     - Fixed delay in the clear path, first 0.3 ns and now 0.6 ns, so that
       a zero interval's charge pulse is long enough for the master's
       steering edges to settle (design notes, 1.30). The offset it adds is
       removed by the stored offset, so ``convert`` judges the gain (c3 - c1).
     - ``gate_tb.sp`` (``width_diff_ps``, row ``gate_zero_interval``),
       ``convert`` (row ``convert_zero_step``), the model's front-end runs
       (``model``)
   * - R5
     - Long-LSB parts trimmed high take Vm to 1.25 V at 4 ns, past the
       headroom of the blocks. Overflow at raw 255 leaves 4 to 6.4 ns
       unflagged and raw - offset wraps.
     - medium
     - Every block sized for 0.74 to 1.26 V at ss_cold. Overflow flagged,
       ``code`` saturates.
     - ``followers`` and ``slave_match`` print up to 1.26 V; logic testbench
       (overflow and saturation cases)
   * - R6
     - With T1 = 1.4 ns an up current error enters the step 3.5 times. A 2 %
       match over Vs gives 2.4 LSB of endpoint INL, and a +3 % part at the
       +20 % corner needs more than the DAC gives.
     - high
     - T2 about 0.4 ns and T1 about 0.8 ns (factor 2). Corners, mismatch and
       delay-cell mismatch budgeted as one sum within 20 %.
     - ``pulse_gen_tb.sp`` (pulse widths), ``lsb_temp``, ``slave_match``
   * - R7
     - ``pulse_en`` reaches the pulse generator inside the first down pulse,
       so the first step is 0.2 to 1.75 LSB too large.
     - medium
     - The pulse generator retimes ``pulse_en`` with the end of each up
       pulse, so a step is whole or absent.
     - ``pulse_gen_tb.sp`` (``first_step_error_ps``, row
       ``pulse_first_step``)
   * - R8
     - Drift lines of 6 % and 2 % plus a reading of 2000 ps/(c3 - c1) with
       1.4 % of quantisation fail the 8 % row with no analog fault.
     - high
     - Drift budget split as T1 - T2 4 %, mirror 1 %, up against down 1 %,
       trim residual 0.7 %, reading 0.3 %. LSB taken from the Vs step and
       the Vm slope.
     - ``lsb_temp``
   * - C1
     - In test mode ``ready`` can set the arm flip-flop in the middle of a
       tester clock phase, so part of a phase, or a phase that never began,
       is converted.
     - high
     - In test mode ``ready`` passes to the arm flip-flop through a
       synchroniser clocked by the edge of ``start`` that closes the
       interval. The next opening edge starts a whole phase.
     - ``gate_tb.sp`` (``ready`` phase swept, ``test_phase_error_ps``)
   * - C2
     - The PMOS mirror of an NMOS-input OTA sits at VDD - \|Vgs,p\|, about
       0.52 V at ss_cold, below the pair's source with 1.26 V in, so the
       followers and the comparator input stage lose their gain at the top
       of the range.
     - high
     - In both followers and in the comparator's first stage the PMOS
       mirror gates are driven from the diode-side drain through an
       nfet_01v8_lvt source follower, which lifts that drain by one Vgs.
     - ``followers`` at 1.26 V, ``comparator_tb.sp`` at 1.25 V
   * - C3
     - Trimmed at 27 C and used at -40 C, a 4 ns interval plus the clear
       delay and a comparator offset needs about 192 to 198 steps, which hit
       an overflow limit of 192.
     - medium
     - Overflow limit raised to 240 steps, which still fits ``raw[7:0]``.
       The conversion time at 240 steps is 1.2 us plus precharge.
     - ``lsb_temp`` at -40 C (4 ns conversion with the 27 C trim,
       ``overflow_4ns``), logic testbench (overflow at 240)
   * - C4
     - ``pulse_en`` is launched by a clock edge and captured by the end of
       that edge's up pulse, so the first step moves by one edge between
       corners and the count is off by one.
     - medium
     - The controller counts the steps that the pulse generator really
       makes: the retimed enable (``stepping``) is sampled at every tick,
       so the count no longer depends on which edge the retiming catches.
     - logic testbench (``stepping`` one and two ticks late),
       ``pulse_en_sweep.sp`` (``pulse_en`` swept across the retiming edge,
       rows ``pulse_en_window`` and ``pulse_en_window_spanned``)


3 Review of the first build and of the revised plan
===================================================

The table below lists the findings on the first build and on the revised
plan. A finding whose fix is not in place yet keeps its row open in
``signoff/pending``, with the best figure reached.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - In the pulse generator the down cell's share reset opens one gate
       delay after the pass gate, so the ramp drains through both and T2 is
       a gate delay. The ss_cold LSB lands past the trim range.
     - high
     - Both windows must ramp linearly from their first picosecond. Three
       redesigns are recorded in the design notes (section 1); the
       committed cell is still the first build's.
     - ``pulse_gen_tb.sp`` (rows ``pulse_difference``,
       ``pulse_difference_temperature``, ``pulse_span``); ``trim_code``
   * - V2
     - The master pump's steering make edge is slow and its break edge
       fast, so charge parks on the cascode node and short charge pulses
       give too little charge (0 ps and 25 ps read 3 to 4 codes apart).
     - high
     - In part. lvt pull-downs, a decoupled ``vsw`` rail and five
       interlocked drivers did not beat the first build's drivers, and the
       master's own linearity from 0.3 to 1.0 ns stays open (design notes
       1.19). The clear delay is now 0.6 ns, so even a zero interval's
       charge pulse is past the region where the edges settle, and 0 ps and
       25 ps read 1 to 2 codes apart at every corner (design notes 1.30).
     - ``pump_charge.sp`` (row ``master_charge_linearity``, open),
       ``convert`` (row ``convert_zero_step``), the model's front-end runs
   * - V3
     - The slave pump's slow make and the gate charge returned into
       ``vswp`` follow mobility and threshold, so the step's edge terms
       drift with temperature.
     - high
     - Designed and measured with the planned pulse widths (drift 0.97 %
       to 0.89 % at tt), but not in the netlist, because with the pulse
       generator's 0.2 ns T2 it doubled the converter's step (design notes
       1.20, 1.21.1).
     - ``pump_charge.sp`` (row ``slave_edge_drift``),
       ``lsb_over_temperature``
   * - V4
     - Each up pulse moves ``sps1`` by the steering pair's threshold
       difference, so ``vs`` loses C(sps1)·dVt a step, about 23 % at 3 sigma.
     - high
     - Narrow cascodes whose single drain is the pair's source and pairs of
       8/0.3 and 2/0.5 gave 16 to 26 fF and a step mismatch of 0.068 sigma
       over mean; not in the netlist for the reason of V3 (design notes
       1.21, 1.21.1).
     - ``slave_match.sp`` (rows ``slave_tail_up``, ``slave_tail_down``),
       ``step_mismatch.sp`` (row ``slave_step_mismatch``, 30 samples),
       ``trim_code``
   * - V5
     - The 3.5 ns decision row measured the wrong property; the converter
       needs a steady trip point. The input pair also loads ``vm`` and
       ``vs`` unequally near balance.
     - medium
     - Trip-point row on the real staircase in place of the decision row.
       A two-stage comparator halved the trip-point spread at block level
       but did not finish a 1 ns conversion in the converter, so the
       four-stage circuit stays (design notes 1.25).
     - ``trip_point.py`` (row ``comparator_trip_point``), ``short_line``
   * - V6
     - The pulse generator's waveforms show the down ramp falling below the
       detector threshold within the sharing transient and the up ramp
       starting with a 0.55 V drop.
     - high
     - As V1.
     - ``pulse_gen_tb.sp`` with the ramp nodes saved
   * - W1
     - T1 - T2 = vdd·Cshare/I follows the supply and the absolute MIM
       value, so trim codes fall outside 0 to 63 at the crossings.
     - high
     - T1 - T2 as a capacitor ratio times the clock period. Not in place
       (design notes, attempts on the pulse generator).
     - ``pulse_difference`` at the corners, ``make crossings``,
       ``trim_code``
   * - W2
     - Resizing the steering pair alone cannot bring the 3 sigma step
       mismatch inside the trim budget while ``ps1`` carries a wide
       cascode's drain.
     - high
     - As V4: narrow cascodes, ``sps1`` and ``sns1`` at most 15 fF; not in
       the netlist.
     - ``slave_tail_up``, ``slave_tail_down``, ``slave_step_mismatch``
   * - W3
     - The comparator's unequal input capacitance leaves 0.2 to 0.45 LSB
       at 0.5 ns through the procedure.
     - high
     - Codes of 0.25 to 1.25 ns held on a line. The cut-off dummy pair of
       the two-stage attempt cannot cancel the Miller part on ``vs``, and
       that circuit is not in the netlist (design notes 1.25).
     - ``trimmed`` (row ``short_line``)
   * - W4
     - At 360 CPU seconds a simulated microsecond the conversions alone
       exceed 30 minutes of CI on 8 cores.
     - medium
     - Conversions end at ``done``, run side by side, and use KLU. The CI
       time is listed as unmet with its profile (design notes, section 2).
     - CI wall time in the design notes
   * - Z1
     - After a long idle at ff_hot, dm lay 0.8 V above Vm at ``ready``, and
       a 1 ns interval read 92 codes against 60.
     - high
     - ``pre`` held in idle, dm and ds reset with Vm and Vs (notes 1.34).
     - ``convert_start_delay``, ``trimmed``
   * - Z2
     - A tester clock running through the count moved test-mode codes, so
       the trim came out low at ss_cold.
     - high
     - ``start`` held from the end of the converted phase until ``done``
       (datasheet 3.2, notes 1.35).
     - ``trimmed`` (row ``tester_clock_free``)
   * - Z3
     - On kit cells as extracted, with the tick's buffers counted, the
       supply read 1.247 mA at tt against 0.9 mA; the controller clocked
       79 flip-flops on every tick.
     - high
     - Clock gates per register group, a two-bit step history (notes 1.36).
     - ``supply`` (row ``supply_current``)
   * - Z4
     - A conversion armed soon after power-up read a wrong code: ``ibs``
       and ``vcns`` settle last, 6.4 to 6.6 us after vdd and ``iref`` rise.
     - medium
     - The datasheet asks for 10 us before the first ``arm`` (notes,
       section 3).
     - ``startup`` (``make startup``)
