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
LSB. The gate adds a fixed clear delay of about 0.6 ns to every charge
pulse, because the master's steering edges need that long to settle, and
the offset code removes the constant that it adds.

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
``arm``                         in      1 bit                 a rising edge starts precharge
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

The controller counts on every edge of ``clk`` (a tick, 5 ns). A rising
edge of ``arm`` is synchronised over two to three ticks, and ``pre`` then
precharges Vm and Vs to ``vpre`` for 8 ticks (4 clk cycles, 40 ns). ``ready``
is asserted 50 to 55 ns after ``arm`` rises, and the interval must start
after it. The gate then opens the master pump at the rising edge of
``start`` and closes it, after the clear delay, at the rising edge of
``stop``. The gate is a one-shot, so later edges of ``start`` and ``stop``
are ignored until the next ``arm``.

The end of the charge pulse is synchronised over two ticks, and the
controller enables the pulse generator, which retimes the enable to a
whole step (``stepping``). The slave then takes one step each tick. The
comparator output must be seen high on two ticks in a row, which filters a
glitch on a single sample, and ``raw`` is the count before the first of
them. ``code`` is raw − offset, saturated to the 9-bit signed range, and
``done`` is asserted. If the count reaches 240, the conversion ends with
``raw`` at 240 and ``overflow`` asserted. If no interval ends within 128
ticks (64 clk cycles) of ``ready``, the controller returns to idle with
``timeout`` asserted. A new ``arm`` restarts the sequence from any state.

3.2 Test mode
-------------

With ``test_mode`` high, the interval is one phase of the tester clock on
``start``, the high phase with ``test_low`` low and the low phase with
``test_low`` high. The first whole phase after ``ready`` is converted, and
the one-shot gate gives exactly one charge pulse for each arming however
long the tester clock runs. The set and clear paths of the gate are the
same cells, so the high-phase and low-phase widths err by equal amounts
with opposite signs, and their mean gives the normal-mode offset.

3.3 Conversion time
-------------------

The following is computed from the controller's sequence. From the rising
edge of ``arm`` to ``ready`` takes 50 to 55 ns. From the end of the
interval to ``done`` takes four to five ticks of clear delay,
synchronisation, enable and filtering plus one tick for each raw code,
about 20 to 27 ns + raw × 5 ns depending on where the interval ends within
a tick. A conversion of an interval T that starts as ``ready`` rises
therefore takes about 80 ns + T + raw × 5 ns from ``arm``. Because the count stops at raw 240,
no conversion takes longer than about 1.3 us from ``arm``.

The next table gives the ``done`` times of the ``convert`` bench (four
conversions at trim 32 at each corner, extracted pump array) less the end
of each interval, and the same less raw × 5 ns.

.. timing begin: written by doc/datasheet.py, not edited by hand

The table has not been generated yet. It is written by ``make datasheet``
from a whole sign-off run of the present sources.

.. timing end

4 Tester procedure
==================

The procedure runs in test mode, where the interval is one phase of the
tester clock on ``start``. It is the ``procedure`` module of the ``fusvern``
Python package, and it takes eight conversions. Each conversion ends
within about 1.3 us of ``arm`` (section 3.3), so the procedure needs about
10 us of conversions on the tester.

1. At trim 32, convert high phases of 1 ns and 3 ns, each at two widths
   12.5 ps (half an LSB) apart. m1 and m3 are the mean codes of each pair.
2. Set the trim code k = 32 + round((80/(m3 − m1) − 1)/0.00794).
3. At trim k, convert 1 ns and 3 ns once as a high phase and once as a low
   phase. The offset code is round(mean of the four codes) − 80.

The part then converts in normal mode with that trim and offset, so a 2 ns
interval reads code 80. The trim must lie within 0 to 63, and the procedure
fails where the span at trim 32 asks for a code outside it. Rows
``trim_code`` and ``code_0p5ns`` to ``code_3p5ns`` of section 5 hold the
trim that the procedure finds at each corner and the code errors after it.

5 Electrical characteristics
============================

Every figure below comes from the sign-off run named above the table.
Every bench except ``logic`` and ``flow`` simulates the drawn pump array as
Magic extracts it (capacitance only), with every other block as its
schematic, in ngspice. These rows are marked ``extracted array``. Rows
marked ``model`` come from the behavioural model of section 6, whose
parameters are read from block benches on the same netlists at the same
corner. ``RTL`` rows come from the controller's Icarus testbenches, and
``flow`` rows from the controller's OpenROAD flow. Min and Max are taken
over the corners (tt, ss_cold and ff_hot, or the temperatures and mismatch
statistics that a row names), and Typ is the tt figure at 27 C. A mismatch
row gives the mean less and plus 3 sigma, or sigma over mean. The limits
and the results are those of the run's own spec table.

.. characteristics begin: written by doc/datasheet.py, not edited by hand

The table has not been generated yet. It is written by ``make datasheet``
from a whole sign-off run of the present sources.

.. characteristics end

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
saturated as in the RTL. ``LSB_PS`` (24.92 ps) and ``LEAD_NS`` (0.429 ns)
default to the straight line through the model's transitions at tt and trim
32 (model bench, commit 79bd26b). ``LEAD_NS`` is the charge time that the
converter adds to the interval: the 0.6 ns clear delay less the master's
make time, with the offsets of the precharge and the trip point. The logic
testbench compares the view with the RTL controller and with five transistor
conversions at tt and trim 32 (0 ps, 25 ps, 1 ns, 2 ns and 3 ns, ``signoff
sim`` runs of 2026-12-23), which it reads within one code.

The controller (``rtl/fusvern_ctrl.sv``) is taken through the stock
OpenROAD flow on sky130hd by ``make flow``, with the configuration and
constraints in ``flow/``. Its 5 ns tick is timed at the slow (ss, 100 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate.
The routing violations and the slacks are rows ``flow_routed`` to
``flow_hold_fast`` of section 5.
