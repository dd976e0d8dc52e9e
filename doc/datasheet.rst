==================
fusvern datasheet
==================

Fine time-interval converter, 25 ps LSB over 4 ns, for SKY130

1 Description
=============

fusvern converts the time between a rising edge of ``start`` and a rising
edge of ``stop`` into a code with a 25 ps LSB over 0 to 4 ns. It sits beside
the microcontroller's 10 ns capture timer and resolves the fraction of one
timer period. A tester mode converts one phase of the tester's clock, and a
one-step procedure finds the trim and offset codes of each part.

The converter works by vernier charging. During the interval a master pump
charges Cm = 1 pF with N·I = 100 uA (N = 8) from the precharge level
``vpre``, so Vm holds the interval as a voltage. After the interval, on
every edge of the 100 MHz ``clk``, a slave pump of I = 12.5 uA gives
Cs = 2 pF one down pulse of width T2 and then one up pulse of width T1. Vs
climbs by I·(T1 − T2)/Cs each step, and the controller counts the steps
until the comparator finds Vs at Vm. One step is therefore
(T1 − T2)·Cm/(N·Cs) of interval. The comparator's input pair and the
followers load vm and vs, and the pump edges add charge, so T1 − T2 is set
to 375 ps, not 400 ps, to give 25 ps.

The master current is trimmed by a 6-bit DAC in the bias block (code 32
nominal, about 0.79 % a code), which sets the gain. A stored 8-bit offset
code is subtracted from the raw count, so ``code`` reads the interval in
LSB. The gate adds a fixed clear delay to every charge pulse, so that
even a zero interval gives the master's steering edges the 0.6 ns or so
that they need to settle, and the offset code removes the constant that
it adds. With the kit cells as extracted the delay is 0.87 ns at tt,
1.55 ns at ss_cold and 0.62 ns at ff_hot (section 5).

The converter has five analog blocks in hand-written SPICE on the
sky130_fd_sc_hd cells and the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
cap_mim_m3_1 devices, a one-shot interval gate of kit cells, and a
SystemVerilog controller. The matched units of both pumps and both
capacitors are drawn as one common-centroid array (section 7). The block
diagram is shown below.

::

    start ─┐  interval gate   charge  master pump   vm ──────────┐
    stop  ─┼─► (one-shot,  ──────────► N·I, steered ─┬─ Cm 1 pF   ├─► comparator ─ cmp ─┐
    test  ─┘    polarity)              + follower    │           │                      ▼
                                                     │     vs ───┘            controller (RTL)
    clk ───► edge-to-pulse ── dn, up ─► slave pump ──┴─ Cs 2 pF      tick,   pre, ready, pulse_en
             generator (T2, T1) ──────────────────────────────────► stepping raw[7:0], code[8:0]
    iref ──► bias mirror + 6-bit trim DAC ──► bias currents to every block    done, overflow
    vpre ──► precharge switches in both pumps

2 Ports
=======

The ports of the converter are listed in the following table.

==============================  ======  ====================  ================================================
Port                            Dir     Range                 Function
==============================  ======  ====================  ================================================
``vdd``, ``vss``                supply  1.62 to 1.98 V        one supply
``iref``                        in      12.5 uA, sunk         reference current
``vpre``                        in      0.75 V                precharge level of both pumps
``clk``                         in      100 MHz               step clock, both edges used
``rst_n``                       in      1 bit                 asynchronous reset, active low
``arm``                         in      1 bit                 a rising edge starts a conversion
``start``, ``stop``             in      1 bit each            interval edges, ``start`` is the tester clock in test mode
``test_mode``, ``test_low``     in      1 bit each            test mode, and the low phase in place of the high
``trim[5:0]``                   in      0 to 63               master current trim, 32 nominal
``offset[7:0]``                 in      two's complement      stored offset code
``raw[7:0]``                    out     0 to 240              step count
``code[8:0]``                   out     signed                raw − offset, saturating
``ready``                       out     1 bit                 precharge done, waiting for the interval
``done``                        out     1 bit                 ``raw`` and ``code`` are valid
``overflow``                    out     1 bit                 the count reached 240
``timeout``                     out     1 bit                 no interval ended within 64 clk cycles of ``ready``
==============================  ======  ====================  ================================================

3 Operation and timing
======================

3.1 Normal mode
---------------

After vdd and iref are applied, the first arm must wait 10 us, the time
that the bias takes to settle, or the code is wrong (design notes,
section 3: every bias node is within 0.1 mV of its final value 6.6 us
after power-up at the worst corner).

The controller counts on every edge of ``clk`` (a tick, 5 ns). Between
conversions, and while ``rst_n`` is low, ``pre`` holds Vm, Vs and the
pumps' dummy nodes at ``vpre``. A rising edge of ``arm`` is synchronised
over two to three ticks, and the precharge then runs for 8 more ticks (4
clk cycles, 40 ns). ``ready`` is asserted, and ``pre`` released, 50 to 55
ns after ``arm`` rises. The interval can start at any time after that
until the timeout, and its code does not depend on when. The gate then opens the master pump at the rising edge of
``start`` and closes it, after the clear delay, at the rising edge of
``stop``. The gate is a one-shot, so later edges of ``start`` and ``stop``
are ignored until the next ``arm``.

The end of the charge pulse is synchronised over two ticks, and the
controller enables the pulse generator, which retimes the enable to a
whole step (``stepping``). The slave then takes one step each tick. The
comparator is sampled on every tick and passes one synchronising
flip-flop, so each sample is judged one tick after it is taken. It must be
seen high on two ticks in a row, which filters a glitch on a single
sample, and ``raw`` is the count before the first of them. When the count
stops, ``ready`` falls, the pulse generator is disabled and ``raw`` is
loaded. On the next tick ``code`` is loaded with raw − offset, saturated
to the 9-bit signed range, and ``done`` is asserted. The code takes the
``offset`` of the tick that enables the pulse generator, and a later
change of ``offset`` applies to the next conversion. If the count reaches
240, the conversion ends in the same way with ``raw`` at 240 and
``overflow`` asserted. If no interval ends within 128 ticks (64 clk
cycles) of ``ready``, the controller returns to idle with ``timeout``
asserted. A new ``arm`` restarts the sequence from any state, including
the tick between the end of the count and ``done``.

3.2 Test mode
-------------

With ``test_mode`` high, the interval is one phase of the tester clock on
``start``, the high phase with ``test_low`` low and the low phase with
``test_low`` high. The first whole phase after ``ready`` is converted, and
the one-shot gate gives exactly one charge pulse for each arming however
long the tester clock runs. In test mode, ``start`` must not change from
the end of the converted phase until ``done``. Edges during the count move
the code: with an 11 ns tester clock running on, the procedure's 3 ns
phase at trim 32 read one code more at ss_cold and none at tt and ff_hot
in the CI run of 2e85bf9, and the trim comes out wrong. The sign-off now
converts that twin at tt only (row ``tester_clock_free``, section 5). The
set and clear paths of the gate
are the same cells, so the high-phase and low-phase widths err by equal
amounts with opposite signs, and their mean gives the normal-mode offset.

3.3 Conversion time
-------------------

The following is computed from the controller's sequence. From the rising
edge of ``arm`` to ``ready`` takes 50 to 55 ns. From the end of the
interval to ``done`` takes six to seven ticks of clear delay,
synchronisation, enable, filtering and offset subtraction plus one tick
for each raw code, about 30 to 37 ns + raw × 5 ns depending on where the
interval ends within a tick. A conversion of an interval T that starts as
``ready`` rises therefore takes about 90 ns + T + raw × 5 ns from ``arm``.
Because the count stops at raw 240, no conversion takes longer than about
1.3 us from ``arm``.

The next table gives the ``done`` times of the ``convert`` bench (four
conversions at trim 32 at each corner, extracted pump array, the kit's
bare cells) less the end of each interval, and the same less raw × 5 ns.
The same conversions with the kit cells as extracted, which read more
codes, are at the end of section 5.

.. timing begin: written by doc/datasheet.py, not edited by hand

Figures of the ``convert`` bench in the sign-off run whose values.csv is dated 2026-12-25 07:18 UTC, with the sources at commit 3b9881f.

=======  =============  ===  ============================  ====================
Corner   Interval (ns)  Raw  End of interval to done (ns)  Less raw × 5 ns (ns)
=======  =============  ===  ============================  ====================
tt       0              18   121.9                         31.9
tt       0.025          19   126.9                         31.9
tt       1              58   325.9                         35.9
tt       3              137  718.9                         33.9
ss_cold  0              26   167.3                         37.3
ss_cold  0.025          28   177.2                         37.2
ss_cold  1              63   351.2                         36.2
ss_cold  3              134  704.3                         34.3
ff_hot   0              15   106.8                         31.8
ff_hot   0.025          17   116.7                         31.7
ff_hot   1              60   335.8                         35.8
ff_hot   3              149  778.8                         33.8
=======  =============  ===  ============================  ====================

.. timing end

4 Tester procedure
==================

The procedure runs in test mode, where the interval is one phase of the
tester clock on ``start``. The tester clock stops at the end of each
converted phase and stays still until ``done`` (section 3.2). It is the
``procedure`` module of the ``fusvern`` Python package, and it takes six
conversions. Each conversion ends
within about 1.3 us of ``arm`` (section 3.3), so the procedure needs about
8 us of conversions on the tester.

1. At trim 32, convert high phases of 1 ns and 3 ns, each at two widths
   12.5 ps (half an LSB) apart. m1 and m3 are the mean codes of each pair.
2. Set the trim code k = 32 + round((80/(m3 − m1) − 1)/0.00794).
3. At trim k, convert 1 ns as a high phase and 3 ns as a low phase. The
   offset code is round((c1 + c3)/2) − 80, where c1 and c3 are their codes.
   Their mean stands at 2 ns, and the pin's rise against fall skew
   lengthens one phase as much as it shortens the other.

The part then converts in normal mode with that trim and offset, so a 2 ns
interval reads code 80. The trim must lie within 0 to 63, and the procedure
fails where the span at trim 32 asks for a code outside it. On the kit's
bare cells it finds 34 at tt and 47 at ss_cold, and asks for 20 at ff_hot
(the sign-off run of section 5). On the kit cells as extracted the slave
step is longer, and the procedure finds 61 at ss_cold (end of section 5),
two codes from the DAC's end and past the 60 of row ``trim_code``. Rows
``trim_code`` and ``code_0p5ns`` to ``code_3p5ns`` of section 5 hold the
trim that the procedure finds at each corner and the code errors after it.

5 Electrical characteristics
============================

Every figure below comes from the sign-off run named above the table.
Every bench except ``logic`` and ``flow`` simulates the drawn pump array as
Magic extracts it (capacitance only), with every other block as its
schematic, in ngspice. These rows are marked ``extracted array``. The
``supply`` and ``trip_point`` benches also simulate every kit cell as
Magic extracts it from the kit's own layout, with its junction areas and
wiring capacitance. The ``convert``, ``trimmed``, ``lsb_temp`` and
``model`` benches and the block benches (slave match, followers,
comparator, pulse generator, gate, tail capacitance, pump charge, step
mismatch, enable sweep and comparator offset) take the kit cells from the
kit's bare netlists, which carry neither: with the extracted cells in
every converter bench, the sign-off would not end within the time of the
project's CI (design notes 1.37). The extracted cells lengthen the slave
step and the gate's clear delay; the end of this section gives the figures
measured on them. Rows
marked ``model`` come from the behavioural model of section 6, whose
parameters are read from block benches on the same netlists at the same
corner. ``RTL`` rows come from the controller's Icarus testbenches, and
``flow`` rows from the controller's OpenROAD flow. Min and Max are taken
over the corners (tt, ss_cold and ff_hot, or the temperatures and mismatch
statistics that a row names), and Typ is the tt figure at 27 C. A mismatch
row gives the mean less and plus 3 sigma, or sigma over mean. The limits
and the results are those of the run's own spec table.

.. characteristics begin: written by doc/datasheet.py, not edited by hand

Figures of the sign-off run whose values.csv is dated 2026-12-25 07:18 UTC, with the sources at commit 3b9881f.

=================================  ========================================================================================================================================================================================================================  ========  =======  ======  =====  =======================  ============  ===============
Row                                Parameter                                                                                                                                                                                                                 Min       Typ      Max     Unit   Limit                    Result        Source
=================================  ========================================================================================================================================================================================================================  ========  =======  ======  =====  =======================  ============  ===============
``convert_typical``                Codes at 3 ns less codes at 1 ns, less 80, trim 32, typical corner                                                                                                                                                        -1        -1       -1      LSB    -4 to 4                  met           extracted array
``convert_in_trim_range``          Codes at 3 ns less codes at 1 ns, less 80, trim 32, every corner                                                                                                                                                          -9        -1       9       LSB    -16 to 16                met           extracted array
``code_0p5ns``                     Code error at 0.5 ns after trim and offset subtraction                                                                                                                                                                    —         —        —       LSB    -2 to 2                  not measured  extracted array
``code_2ns``                       Code error at 2 ns after trim and offset subtraction                                                                                                                                                                      —         —        —       LSB    -2 to 2                  not measured  extracted array
``code_3p5ns``                     Code error at 3.5 ns after trim and offset subtraction                                                                                                                                                                    —         —        —       LSB    -2 to 2                  not measured  extracted array
``lsb_over_temperature``           LSB error from 25 ps with the trim found at 27 C                                                                                                                                                                          -3.828    —        0.3622  %      -8 to 8                  met           extracted array
``lsb_untrimmed``                  LSB error from 25 ps at mid trim, printed only                                                                                                                                                                            -0.976    —        3.272   %      none, printed (stretch)  measured      extracted array
``slave_match``                    Slave up against down current, worst from 0.75 to 1.15 V                                                                                                                                                                  -0.03791  0.0826   0.6421  %      -2 to 2                  met           extracted array
``slave_match_mismatch``           Slave up against down current over mismatch, mean and 3 sigma                                                                                                                                                             -0.9611   —        1.34    %      -3 to 3                  met           extracted array
``master_follower_pm``             Phase margin of the master pump's follower                                                                                                                                                                                92.78     93.16    94.77   deg    ≥ 60                     met           extracted array
``slave_follower_pm``              Phase margin of the slave pump's follower                                                                                                                                                                                 89.12     89.16    89.33   deg    ≥ 60                     met           extracted array
``supply_current``                 Average supply current while converting                                                                                                                                                                                   0.8755    0.8755   0.8755  mA     ≤ 0.9                    met           extracted array
``dnl``                            Largest DNL over 4 ns after trim, by code density                                                                                                                                                                         0.07807   0.07807  0.3312  LSB    ≤ 0.5                    met           model
``inl``                            Largest INL over 4 ns after trim, by code density                                                                                                                                                                         0.2022    0.2022   0.8299  LSB    ≤ 2                      met           model
``dnl_slope``                      Largest DNL over 4 ns after trim, by the slope equations                                                                                                                                                                  0.1363    0.1396   0.3965  LSB    ≤ 0.5                    met           model
``inl_slope``                      Largest INL over 4 ns after trim, by the slope equations                                                                                                                                                                  0.1672    0.1672   0.8238  LSB    ≤ 2                      met           model
``inl_stretch``                    Largest INL by code density, stretch goal                                                                                                                                                                                 0.2022    0.2022   0.8299  LSB    ≤ 1 (stretch)            met           model
``noise_stretch``                  Single-shot noise, estimated from .noise                                                                                                                                                                                  0.2118    0.2149   0.2325  LSB    ≤ 0.3 (stretch)          met           model
``model_agreement``                Model code less transistor code at 2 ns                                                                                                                                                                                   -1        -1       1       LSB    -1 to 1                  met           model
``logic_bench``                    Failures of the self-checking controller bench                                                                                                                                                                            0         0        0              ≤ 0                      met           RTL
``logic_reset``                    Unknown outputs after reset                                                                                                                                                                                               0         0        0              ≤ 0                      met           RTL
``flow_routed``                    Routing violations of the controller                                                                                                                                                                                      —         —        —              ≤ 0                      not measured  flow
``flow_setup_slow``                Setup slack at the slow corner, 5% derate                                                                                                                                                                                 —         —        —       ns     ≥ 0                      not measured  flow
``flow_hold_slow``                 Hold slack at the slow corner, 5% derate                                                                                                                                                                                  —         —        —       ns     ≥ 0                      not measured  flow
``flow_setup_fast``                Setup slack at the fast corner, 5% derate                                                                                                                                                                                 —         —        —       ns     ≥ 0                      not measured  flow
``flow_hold_fast``                 Hold slack at the fast corner, 5% derate                                                                                                                                                                                  —         —        —       ns     ≥ 0                      not measured  flow
``convert_zero_step``              Codes of a 25 ps interval less those of a zero interval                                                                                                                                                                   1         1        2       LSB    0 to 2                   met           extracted array
``convert_start_delay``            Code of a 1 ns interval opened 10 or 300 ns after ready, less that of one opened 28 ns after it                                                                                                                           0         1        1       LSB    -2 to 2                  met           extracted array
``tester_clock_free``              Code of the tester procedure's first 3 ns high phase at mid trim with an 11 ns tester clock running until done, less that with start held after the phase; printed only, as the procedure forbids edges during the count  0         0        0       LSB    none, printed (stretch)  measured      extracted array
``pulse_first_step``               T1 - T2 of the first enabled step less that of a later step                                                                                                                                                               -0.546    -0.544   -0.5    ps     -2.5 to 2.5              met           extracted array
``pulse_span``                     T2 + gap + T1, from the clock edge's down pulse to the end of the up pulse                                                                                                                                                0.6921    0.9441   1.563   ns     ≤ 1.5                    missed        extracted array
``comparator_trip_point``          Trip point on the real staircase at the clock edge, spread over Vm 0.75 to 1.26 V and -40 to 85 C                                                                                                                         0         1.01     1.01    mV     ≤ 0.5                    missed        extracted array
``gate_zero_interval``             Charge pulse of a 25 ps interval less that of a zero interval                                                                                                                                                             24.42     25.21    25.21   ps     20 to 30                 met           extracted array
``gate_test_phase``                Test-mode charge width less the tester phase, worst over ready phases                                                                                                                                                     5.411     6.95     11.82   ps     -12.5 to 12.5            met           extracted array
``gate_one_charge``                Charge pulses after one arming with a free-running tester clock                                                                                                                                                           1         1        1              1 to 1                   met           extracted array
``comparator_trip_points_placed``  Trip-point levels and temperatures whose staircase could not be placed across the trip                                                                                                                                    1         2        5              ≤ 0                      missed        extracted array
``short_line``                     Codes of 0.25 to 1.25 ns after trim, largest distance from their line                                                                                                                                                     0         0        0       LSB    ≤ 0.5                    met           extracted array
``trim_code``                      Trim code that the tester procedure finds                                                                                                                                                                                 —         —        —              3 to 60                  not measured  extracted array
``pulse_difference``               T1 - T2 against its 375 ps nominal                                                                                                                                                                                        -11.15    0.8464   22.68   %      -5 to 5                  missed        extracted array
``pulse_difference_temperature``   T1 - T2 against its 375 ps nominal from -40 to 85 C                                                                                                                                                                       -2.606    —        5.171   %      -4 to 4                  missed        extracted array
``master_charge_linearity``        Master charge against charge-pulse width, 0.3 to 1.0 ns, largest distance from its line                                                                                                                                   4.524     5.294    7.515   LSB    ≤ 0.1                    missed        extracted array
``slave_edge_drift``               Slave step edge term from -40 to 85 C, in percent of the step                                                                                                                                                             3.763     7.149    7.999   %      ≤ 1                      missed        extracted array
``slave_tail_up``                  Capacitance of the up steering pair's source node                                                                                                                                                                         36.2      41.94    55.92   fF     ≤ 15                     missed        extracted array
``slave_tail_down``                Capacitance of the down steering pair's source node                                                                                                                                                                       26.98     54.83    119.9   fF     ≤ 15                     missed        extracted array
``slave_step_mismatch``            Slave step charge from the pulse generator over mismatch, sigma over mean                                                                                                                                                 0.1001    —        0.1001         ≤ 0.04                   missed        extracted array
``pulse_en_window``                Steps made less steps counted, enable swept across the retiming edge                                                                                                                                                      0         0        0       steps  ≤ 0                      met           extracted array
``pulse_en_window_spanned``        First-step moves in the enable sweep, which show that it crosses the retiming edge                                                                                                                                        1         1        1              ≥ 1                      met           extracted array
``comparator_offset_mismatch``     Comparator static offset over mismatch, 3 sigma about the mean                                                                                                                                                            -10.77    —        8.835   mV     -15 to 15                met           extracted array
``overflow_margin_cold``           Steps left before overflow in a 4 ns conversion at -40 C with the 27 C trim                                                                                                                                               58        —        58      steps  ≥ 6                      met           extracted array
``flow_setup_slow_cold``           Setup slack at ss -40 C 1.60 V, 5% derate                                                                                                                                                                                 —         —        —       ns     ≥ 0                      not measured  flow
``flow_hold_slow_cold``            Hold slack at ss -40 C 1.60 V, 5% derate                                                                                                                                                                                  —         —        —       ns     ≥ 0                      not measured  flow
=================================  ========================================================================================================================================================================================================================  ========  =======  ======  =====  =======================  ============  ===============

21 of the 47 binding rows are not met in this run:

- ``code_0p5ns`` (Code error at 0.5 ns after trim and offset subtraction): no figure in this run against -2 to 2 LSB.
  Open item: not measured at ff_hot, see code_3p5ns; -1 LSB at tt and 0 LSB at ss_cold (CI run of 3b9881f, 2026-12-25)
- ``code_2ns`` (Code error at 2 ns after trim and offset subtraction): no figure in this run against -2 to 2 LSB.
  Open item: not measured at ff_hot, see code_3p5ns; -1 LSB at tt and at ss_cold (CI run of 3b9881f, 2026-12-25)
- ``code_3p5ns`` (Code error at 3.5 ns after trim and offset subtraction): no figure in this run against -2 to 2 LSB.
  Open item: not measured at ff_hot, where the gain step (codes 60, 61, 149 and 149) asks for trim 20 and the 1 ns high-phase anchor at trim 20 could not take a first step by any of the four methods of design notes 1.31; 0 LSB at tt and -1 LSB at ss_cold (CI run of 3b9881f, 2026-12-25, on the kit's bare cells)
- ``flow_routed`` (Routing violations of the controller): no figure in this run against ≤ 0.
- ``flow_setup_slow`` (Setup slack at the slow corner, 5% derate): no figure in this run against ≥ 0 ns.
- ``flow_hold_slow`` (Hold slack at the slow corner, 5% derate): no figure in this run against ≥ 0 ns.
- ``flow_setup_fast`` (Setup slack at the fast corner, 5% derate): no figure in this run against ≥ 0 ns.
- ``flow_hold_fast`` (Hold slack at the fast corner, 5% derate): no figure in this run against ≥ 0 ns.
- ``pulse_span`` (T2 + gap + T1, from the clock edge's down pulse to the end of the up pulse): worst 1.563 ns at ss_cold against ≤ 1.5 ns (0.9441 at tt; 1.563 at ss_cold; 0.6921 at ff_hot).
  Open item: T2 + gap + T1 is 1.563 ns at ss_cold against 1.5 ns (0.69 ns at ff_hot; CI run of 3b9881f, 2026-12-25)
- ``comparator_trip_point`` (Trip point on the real staircase at the clock edge, spread over Vm 0.75 to 1.26 V and -40 to 85 C): worst 1.01 mV at tt against ≤ 0.5 mV (1.01 at tt; 0 at ss_cold; 0.34 at ff_hot).
  Open item: on the extracted kit cells the four-stage comparator's trip point moves 1.01 mV at tt and 0.34 mV at ff_hot over the placed points of Vm 0.78 to 1.26 V and -40 to 85 C against 0.5 mV (at ss_cold no two points are placed; CI run of 3b9881f, 2026-12-25); a two-stage attempt gave 1.1 to 1.9 mV on the bare cells (design notes 1.25)
- ``comparator_trip_points_placed`` (Trip-point levels and temperatures whose staircase could not be placed across the trip): worst 5 at ss_cold against ≤ 0 (2 at tt; 5 at ss_cold; 1 at ff_hot).
  Open item: on the extracted kit cells, 5 trip points at ss_cold, 2 at tt and 1 at ff_hot cannot be placed, because the slave's up source runs out of headroom near 1.26 V and its steps shrink (CI run of 3b9881f, 2026-12-25)
- ``trim_code`` (Trim code that the tester procedure finds): no figure in this run against 3 to 60.
  Open item: not measured at ff_hot, see code_3p5ns, where the gain step asks for trim 20; 34 at tt and 47 at ss_cold on the kit's bare cells (CI run of 3b9881f, 2026-12-25); on the extracted cells the estimate at ss_cold is 61, past the limit of 60 (extracted_kit_cells)
- ``pulse_difference`` (T1 - T2 against its 375 ps nominal): worst 22.68 % at ss_cold against -5 to 5 % (0.8464 at tt; 22.68 at ss_cold; -11.15 at ff_hot).
  Open item: T1 - T2 is +22.7 % at ss_cold and -11.1 % at ff_hot against 375 ps (CI run of 3b9881f, 2026-12-25); three redesigns of the pulse generator are recorded in the design notes and none met every corner; the trim absorbs it (trim 20 to 47 on the kit's bare cells, 29 to 61 estimated on the extracted ones); at the crossings +11.5 % (ss, 1.62 V, -40 C) and -13.6 % (ff, 1.62 V, 85 C), design notes section 6.
- ``pulse_difference_temperature`` (T1 - T2 against its 375 ps nominal from -40 to 85 C): worst 5.171 % at tt temp=-40 against -4 to 4 % (5.171 at tt temp=-40; -2.606 at tt temp=85).
  Open item: T1 - T2 of the first build's pulse generator follows gate delays and vdd over temperature: +5.17 % at -40 C against 4 % (CI run of 3b9881f, 2026-12-25)
- ``master_charge_linearity`` (Master charge against charge-pulse width, 0.3 to 1.0 ns, largest distance from its line): worst 7.515 LSB at ss_cold against ≤ 0.1 LSB (5.294 at tt; 7.515 at ss_cold; 4.524 at ff_hot).
  Open item: master charge against pulse width leaves its line by 4.5 to 7.5 LSB over the corners against 0.1 LSB, worst at ss_cold (CI run of 3b9881f, 2026-12-25, design notes 1.19); 3.1 to 7.3 LSB at the crossings (design notes section 6); the converter's codes no longer see it since the clear delay of design notes 1.30 (0.62 to 1.55 ns over the corners on the extracted kit cells, make extracted of 2026-12-25)
- ``slave_edge_drift`` (Slave step edge term from -40 to 85 C, in percent of the step): worst 7.998 % at ff_hot against ≤ 1 % (7.149 at tt; 3.763 at ss_cold; 7.999 at ff_hot).
  Open item: the first build's slave edge terms drift by 3.8 to 8.0 % of the step from -40 to 85 C over the corners against 1 %, worst at ff_hot (CI run of 3b9881f, 2026-12-25); the fix is not in the netlist (design notes 1.20, 1.21.1)
- ``slave_tail_up`` (Capacitance of the up steering pair's source node): worst 55.92 fF at ss_cold against ≤ 15 fF (41.94 at tt; 55.92 at ss_cold; 36.2 at ff_hot).
  Open item: sps1 reads 36 to 56 fF over the corners on the extracted array against 15 fF, worst at ss_cold; the narrow cascodes that bring it to 16 fF are not in the netlist (design notes 1.21, 1.21.1)
- ``slave_tail_down`` (Capacitance of the down steering pair's source node): worst 119.9 fF at ff_hot against ≤ 15 fF (54.83 at tt; 26.98 at ss_cold; 119.9 at ff_hot).
  Open item: sns1 reads 27 to 120 fF over the corners on the extracted array against 15 fF, worst at ff_hot, for the reason of slave_tail_up.
- ``slave_step_mismatch`` (Slave step charge from the pulse generator over mismatch, sigma over mean): worst 0.1001 (tt, sigma/mean of 30 samples) against ≤ 0.04.
  Open item: the first build's steering pairs and tail nodes give a step sigma over mean of 0.100 over 30 samples at tt against 0.04 (CI run of 3b9881f, 2026-12-25); the redesign that read 0.068 is not in the netlist (design notes 1.21)
- ``flow_setup_slow_cold`` (Setup slack at ss -40 C 1.60 V, 5% derate): no figure in this run against ≥ 0 ns.
- ``flow_hold_slow_cold`` (Hold slack at ss -40 C 1.60 V, 5% derate): no figure in this run against ≥ 0 ns.

.. characteristics end

In that run the trimmed bench stopped at ff_hot, where the gain step asked
for trim 20 and the 1 ns high-phase anchor at trim 20 could not take its
first time step by any of the four operating point methods, so the code
rows and the trim code are shown as not measured. At tt and ss_cold the
procedure found trim 34 and 47 and offsets 20 and 30, and the code errors
at 0.5, 2 and 3.5 ns were -1, -1, 0 and 0, -1, -1 LSB (the bench's log in
that run).

On the kit cells as extracted, with their junction areas and wiring, the
slave step is longer and the gate's clear delay longer than on the bare
cells of the table above, so the raw codes rise and the trim that the
procedure finds moves up. The ``supply`` row is measured on these cells.
The following comes from ``make extracted``, which runs the ``convert``
and ``trimmed`` benches on them outside CI, the procedure at ss_cold only,
where its trim lies nearest the DAC's end. The trim estimate is
``trim_needed`` of section 4 from the single 1 ns and 3 ns conversions at
trim 32, not clamped to the DAC.

.. extracted begin: written by doc/datasheet.py, not edited by hand

Figures of ``make extracted`` (build/signoff/fusvern_extracted.sim.convert, build/signoff/fusvern_extracted.sim.trimmed; the convert bench's log dated 2026-12-25 05:44 UTC): the ``convert`` and ``trimmed`` benches with every kit cell as extracted.

=======  =============  ===  ============================  ====================
Corner   Interval (ns)  Raw  End of interval to done (ns)  Less raw × 5 ns (ns)
=======  =============  ===  ============================  ====================
tt       0              32   197.0                         37.0
tt       0.025          33   202.0                         37.0
tt       1              70   386.0                         36.0
tt       3              146  764.0                         34.0
ss_cold  0              47   272.4                         37.4
ss_cold  0.025          47   272.5                         37.5
ss_cold  1              80   436.5                         36.5
ss_cold  3              145  759.5                         34.5
ff_hot   0              25   156.9                         31.9
ff_hot   0.025          26   161.8                         31.8
ff_hot   1              66   365.9                         35.9
ff_hot   3              148  773.9                         33.9
=======  =============  ===  ============================  ====================

=======  ================  ================  ==========  =================  =============  ==========  ===================================
Corner   Clear delay (ns)  Gain error (LSB)  25 ps step  Start delay (LSB)  Trim estimate  Trim found  Code errors at 0.5, 2, 3.5 ns (LSB)
=======  ================  ================  ==========  =================  =============  ==========  ===================================
tt       0.87              -4                1           0                  39             not run     not run
ss_cold  1.55              -15               0           0                  61             61          1, -1, 0
ff_hot   0.62              2                 1           0                  29             not run     not run
=======  ================  ================  ==========  =================  =============  ==========  ===================================

.. extracted end

6 Linearity and noise
=====================

Full linearity over 4 ns needs far more conversions than transistor-level
simulation can give, so it comes from a behavioural model in Python (the
``model`` module of the ``fusvern`` package). The model bench runs short
block benches at the corner and reads from them the master current and
the load on vm against Vm, the gate's lead time against the interval, the
slave's up and down currents, capacitance and edge charge against Vs, T1
and T2, the comparator's trip point against Vm, and the part of each slave
step that couples into vm. The model then runs the tester procedure on
itself and gives the figures at the trim that it finds.

Vm rises at g(k)·N·I(Vm)/Cm(Vm), where g(k) is the DAC's gain at trim k.
Each slave step adds (Iup·T1 − Idn·T2 + Qe)/Cs at its own level. The raw
code is the first step count at which Vs, less the coupled part of its
rise, passes Vm by the trip point. The width of a code at level V is the
step over the master's slope, so DNL by the slope equations is that width
over its mean, less one, and the INL is its running sum, fitted end to
end. The model also converts 200,000 intervals spread uniformly over 4 ns,
and DNL and INL by code density come from the histogram of their codes.

The next figure gives the model's transfer at tt and the tester's trim,
with the ideal line through the stored offset.

.. figure:: datasheet_transfer.png

   Model code against interval at tt, written by ``doc/datasheet.py`` with
   the run in its title.

The next figure gives DNL and INL by both methods at the same trim. The
largest figures at every corner are rows ``dnl``, ``inl``, ``dnl_slope``
and ``inl_slope`` of section 5.

.. figure:: datasheet_linearity.png

   DNL and INL of the model at tt, written by ``doc/datasheet.py`` with the
   run in its title.

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the single-shot noise (row ``noise_stretch``) is an estimate
from .noise for a 4 ns interval. The pumps' output noise currents are
integrated over each charge window, the kT/C of both capacitors and the
comparator's input noise are added, and the total is divided by the slave
step at the final level to give LSB rms. Each slave step is
taken as an independent window, so flicker noise common to neighbouring
steps is underestimated.

The LSB over temperature is measured on transistors, not on the model.
The ``lsb_temp`` bench finds the trim at 27 C, reads the LSB from the mean
slave step against the Vm slope at -40 and 85 C at 1.8 V with that trim,
and gives its error from 25 ps (row ``lsb_over_temperature``). The 27 C
point is zero by construction. The next figure shows the error against the
±8 % limit.

.. figure:: datasheet_lsb_temperature.png

   LSB error after the 27 C trim at tt, written by ``doc/datasheet.py`` with
   the run in its title.

7 Layout
========

The matched core of both pumps (``fusvern_pump_array``) is drawn by a
gdstk script that takes every device size from the array's schematic. The
master and slave units stand in ten rows in common-centroid patterns with
dummy islands at each row end, and Cm, Cs and the two dummy-node
capacitors are a point-symmetric array of 6 by 5 MIM units inside a ring
of dummy units. The cell measures 263.3 um by 287.5 um (75,687 um²). It is
not compacted, and about half of its bounding box is empty.

.. figure:: fusvern_pump_array.png

   Layout of ``fusvern_pump_array``.

The configuration ``signoff/pumps.toml`` runs DRC in Magic and KLayout and
LVS in Netgen on the array in every CI run. In the CI run on a clean clone
of 43323c9 (2026-12-22), which drew the same array, it ended SIGNOFF PASS
with no DRC error and an LVS match. The other blocks have no layout yet,
so the converter has no full layout and no abstract view.

8 Integration
=============

``verilog/fusvern.v`` models the whole converter at the ports of section 2
for top-level digital simulation, with ``vdd`` and ``vss`` under
``USE_POWER_PINS``. It follows the controller's sequence tick for tick.
Its raw code counts steps of ``LSB_PS``/(1 + (trim − 32)·0.00794) until
they cover the interval plus ``LEAD_NS``, and its code is raw − offset,
saturated as in the RTL. ``LSB_PS`` (26.32 ps) and ``LEAD_NS`` (0.830 ns)
default to the least-squares line through the mid-points of five
transistor conversions at tt and trim 32 with every kit cell as extracted
(raw 32, 33, 70, 108 and 146 at 0 ps, 25 ps, 1 ns, 2 ns and 3 ns; the
``convert`` bench in the CI run of d00cb27 and a ``signoff sim`` of the
``supply`` bench, 2026-12-25). ``LEAD_NS`` is the charge time that the
converter adds to the interval: the gate's clear delay less the master's
make time, with the offsets of the precharge and the trip point. The logic
testbench compares the view with the RTL controller and with those five
conversions, which it reads exactly.

The controller clocks its registers in six groups, each through a clock
gate (a latch open while the tick is low and an AND, in synthesis the kit's
``dlclkp``) that passes the tick only on the ticks on which the group may
change. While counting, only the arm synchroniser, the comparator samples,
the low four bits of the count and a two-bit step history are clocked on
every tick, and the high count once in sixteen steps. The supply bench
simulates the synthesised controller on transistors, its tick through a
kit ``buf_2`` and a ``clkbuf_4`` that stand for the routed block's clock
tree above the gates.

The controller (``rtl/fusvern_ctrl.sv``) is taken through the stock
OpenROAD flow on sky130hd by ``make flow``, with the configuration and
constraints in ``flow/``. Its 5 ns tick is timed at the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate.
The routing violations and the slacks are rows ``flow_routed`` to
``flow_hold_fast`` of section 5. At 1.60 V the ss cells are slower at
-40 C than at 100 C, so the routed design is also timed at ss, -40 C,
1.60 V (``slow_cold``, with the slow corner's constraints), and its slacks
are rows ``flow_setup_slow_cold`` and ``flow_hold_slow_cold``.
