=====================
fusvern design notes
=====================

1 Design failures
=================

Each failure met while building the converter is listed with its cause and
fix. Figures name the run that gave them.

1.1 Trim DAC short by a fifth
-----------------------------

The first trim DAC made its binary bits of single nfet_01v8 devices 0.5 um
to 16 um wide at L = 8 um beside a 63 um reference. At tt the DAC's full
scale came out 19 % low (5.04 uA against 6.25 uA), so code 32 gave 11.9 uA
in place of 12.5 uA. The cause is the kit's narrow-width threshold term,
which raises the threshold of a 2 um device by several millivolts more than
that of a 23.5 um device. Every current of the bias block is now a count of
one unit device (W = 4 um, L = 8 um), and the bits below one unit are series
stacks of that unit. Code 32 then gives 12.473 uA against an ibs of 12.472
uA, and the step is 0.788 % against 0.794 % (bias block check at tt, run by
hand in the scratch folder).

1.2 Master source leaving saturation
------------------------------------

A PMOS steering switch with its gate at 0 V, placed below the cascode, left
saturation once Vm passed about 0.9 V. Its source then followed Vm and took
up to 20 % of the current, and the Vm slope fell from 97 to 77 mV/ns within
3 ns. Each steering device is now a cascode whose on-gate sits at a
decoupled bias rail (``vsw``), so the node above the unit stays put while the
output ramps. The same cause made the slave step fall by 5 % to 8 % between
Vs = 0.75 and 1.2 V, and the same fix on both sides (``vswp``, ``vswn``)
cured it.

1.3 Steering cascode too short
------------------------------

With an L = 0.15 um steering device as the only cascode, the output
resistance was about 10 Mohm and the up current moved by 0.7 % over the Vs
range. A fixed L = 1 um cascode under the steering pair holds the up current
within 0.05 %.

1.4 Floating cascode sources
----------------------------

Switches placed above a fixed output cascode left the cascode sources
floating while off. The charge that they held made the step 50 % high, and it
had not settled after 8 steps. This arrangement was dropped.

1.5 Precharge switch at ss_cold
-------------------------------

A standard nfet_01v8 precharge switch had Vgs = 0.87 V against a threshold of
about 0.85 V at ss_cold and slewed Vm at only 1.4 mV/ns. The precharge
switches are nfet_01v8_lvt.

1.6 Short charge pulse at ss_cold
---------------------------------

At ss_cold a 0.5 ns charge pulse came out 42 ps short, because the NOR latch
that makes the overlap of the steering signals had not switched in time
under its load. Only inverter inputs now load that latch, and the error is
about 6 ps.

1.7 Follower phase margin with no dummy capacitor
-------------------------------------------------

The master follower had 23 degrees of phase margin at 1.26 V with no
capacitor on the dummy node, because the dummy's load shrinks as the sink
switch saturates. Two MIM units on the dummy give 92 degrees or more.

1.8 Follower headroom at the top of the range
---------------------------------------------

With the PMOS mirror gate taken from the diode-side drain, that node sat at
about 0.4 V at ss_cold, and the lvt input pair dropped out above about 0.9 V
of input. The mirror gates are now driven through an nfet_01v8_lvt source
follower, which puts the node at 1.05 V and keeps the tail at 0.156 V or
more with 0.74 V in.

1.9 d_cosim time reversal
-------------------------

With a d_cosim delay of 1 ps, the Icarus interface reported time reversal
whenever the controller drove the gate, because ngspice cut an analog step
back and the retried step moved a bridge event earlier. The delay is 100 ps,
which also stands for the clock-to-output time of the controller's
flip-flops.

1.10 Test-mode skew in the gate
-------------------------------

With the mode multiplexer ahead of the XOR, test-mode widths were off by
80 ps and the mean of the high- and low-phase widths by 7.4 ps, because the
multiplexer's rise and fall delays differ and the set and clear
multiplexers did not match. The XOR now comes first, in mirrored normal and
test branches whose idle branch is gated by a NAND. ``start`` drove three
XOR inputs and ``stop`` one, which left 14 ps of skew. Two dummy XOR loads on
``stop`` bring it to 0.2 to 0.9 ps (``gate_tb.sp`` at tt, ss_cold, ff_hot).

1.11 Zero-interval pulse shortened by an AND gate
-------------------------------------------------

The slow internal node of and2_2 shortened the zero-interval charge pulse
by 3 ps, so 0 ps and 25 ps intervals differed by 27 ps. A nand2_2 followed by
an inv_2 replaces it, and the difference is 25.1 ps (``gate_tb.sp`` at tt).

1.12 Delay cell that stops the simulator
----------------------------------------

The kit cell dlygate4sd3_1 stops ngspice at the ss corner, because its
pfet_01v8_hvt of W = 0.42 um and L = 0.5 um gets a negative Dsub there. The
gate uses no such cell.

1.13 XSPICE time step
---------------------

ngspice cuts trtol to 1 for the whole circuit when XSPICE devices are
present. A 250 ns stretch of the converter with the controller then took
9376 time points and 171 s, against 3699 points and 59 s with
``.option xtrtol=7`` (profile run at tt on the first assembled netlist).
Every conversion deck sets xtrtol to 7, and the maximum step is 100 ps, as
a 10 ps step tripled the run time again.

1.14 Slow two-stage comparator
------------------------------

A two-stage mirror-loaded comparator took 11 to 15 ns to decide at 0.25 mV
of overdrive after the -3 mV excursion of each step. Its high-gain stages
keep the excursion's history for A·C/gm, and its high-impedance output slews
from rail to threshold on a small current. A chain of self-biased inverter
gain stages was no better (2.7 ns at tt, 11 ns at ss_cold), because
inverters at their threshold at 1.62 V and -40 C are nearly subthreshold.
The comparator is now four stages: the lvt input pair with level-shifted
mirror gates, two split-load stages of gain about 5, and a tailed PMOS pair
whose output is clamped 0.3 V under an lvt detector. It decides in 4.06 ns at
tt and 4.38 ns at ss_cold (``comparator_tb.sp``), which still misses the
3.5 ns budget and is listed as open. Copy stages without a tail drew about
200 uA while resolved low, so the fourth stage has a vbp tail.

1.15 Ramp cells that drift with temperature
-------------------------------------------

Ramp cells whose T1 and T2 differed only by their capacitors drifted by
+15 % and -10 % in T1 - T2 from -40 to 85 C, and by +23 % at ss_cold. The
detector inverter's threshold moves by about 1.1 mV/K and its delay depends
on the ramp slope, which differed between the cells. The ramp bias also
bounced by 70 mV from the switches' kick. Both cells now ramp with the same
slope from the same current. The T2 cell first shares charge with a small
capacitor held at 0 V, so T1 - T2 is set by that capacitor, vdd and the ramp
current, and the detector's delay cancels. A 0.8 pF MOS bypass holds the
ramp bias. T1 - T2 then moves +4.6 % and -3.9 % from -40 to 85 C
(``pulse_gen_tb.sp``), still more than the 4 % line of the drift budget.
A 3 fF wire on one cell moved T1 - T2 by 55 ps while the cells started from
unequal drivers, so both are now driven by equal two-inverter chains.

1.16 Converter LSB long at tt
-----------------------------

With T1 - T2 at 400 ps the whole converter's LSB came out 26.7 ps at tt, from
the Vs step and the Vm slope of a 4 ns conversion with a PWL-driven
controller (scratch run, reltol 1e-4). The comparator's lvt input pair and
the followers' inputs load vm and vs with about 0.2 pF, and the pumps' edges
add charge, so the ratio of the effective Cm to Cs and the effective T1 - T2
are not the drawn ones. The ramp diode of the pulse generator was made 7 %
narrower than its copies, which gives 25.1 ps in the same run.

1.17 Simulator tolerance against the step size
----------------------------------------------

At ngspice's default reltol of 1e-3 the slave step, and so the LSB, came out
28.9 ps where runs at reltol 1e-4 (100 ps and 50 ps maximum step) and at
1e-5 (5 ps maximum step) gave 26.2 to 26.5 ps (scratch runs at tt with an
early pulse generator). Every conversion deck therefore sets reltol to 1e-4
and a maximum step of 100 ps, which costs about 1.5 times the run time of
the default.

1.18 Vm slope read before the ramp
----------------------------------

The first ``lsb_temp`` read the Vm slope from 1.0 ns after the ``start``
edge. The ramp starts about 1.4 ns after that edge (0.8 ns for the buffers
and the gate, then about 0.5 ns for the master's steering), so Vm was still
at its precharge level at the first point and the slope read 79 mV/ns in
place of about 88 mV/ns. The LSB then read 27.8 ps where the step and slope
give 25.1 ps (first CI run at tt, 27 C). The window now runs from 1.0 ns
after ``charge`` rises to 0.3 ns before it falls.

2 Simulation cost
=================

The converter with its controller in d_cosim took 59 s of analysis for
250 ns of simulated time at tt, with ``xtrtol=7`` and the default reltol
(3699 time points, 5 Newton iterations a point, 2.1 ms of device evaluation
an iteration). That is about 240 CPU seconds per simulated microsecond, and
about 360 s at the reltol of 1e-4 that the conversion decks use (profile
runs by hand in the scratch folder, 2026-12-21, on the machine that runs
CI). The kit cells dominate the device count: the gate, the pulse generator,
the pumps' drivers and the buffers hold about 100 cells against 311 MOSFETs
of the blocks' own.

A conversion of 1 ns takes about 0.45 us and one of 3 ns about 0.85 us of
simulated time, precharge and synchronisation included. The ``trimmed``
bench makes 15 conversions at each corner, so that bench alone is about
4 CPU hours over the three corners, and it sets the length of a CI run.
To keep CI inside its time, ``lsb_temp`` trims at 27 C from the analog LSB
of one conversion in place of the tester's eight, and ``trimmed`` runs its
anchor and normal-mode conversions side by side.

The second whole CI run on a clean clone (2026-12-21, 8 cores) took about
76 minutes, of which the spec check was 4474 s, against the 60-minute aim. The ``convert``
deck at tt took about 45 minutes of that with every core shared by three
runs. This is listed as open.

3 Start-up
==========

No block is self-biased. Every bias current is a copy of ``iref`` through
``fusvern_bias``, and the followers, comparator and pulse generator take
their tails from vbn and vbp units. There is therefore no start-up bench and
no start-up row.
