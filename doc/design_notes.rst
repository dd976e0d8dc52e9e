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
The comparator was then made four stages: the lvt input pair with
level-shifted mirror gates, two split-load stages of gain about 5, and a
tailed PMOS pair whose output is clamped 0.3 V under an lvt detector. It
decided in 4.06 ns at tt and 4.38 ns at ss_cold (``comparator_tb.sp``).
The decision-time row measured the wrong property and was replaced by the
trip-point row, and the four-stage circuit gave way to the two-stage circuit
of note 1.25.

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

1.19 Master steering make edge
------------------------------

The master's steering gates were pulled down to ``vsw`` by 4/0.15
nfet_01v8 devices whose source sits at ``vsw``, so the make edge took
about 150 ps and began 0.35 ns after ``charge``. ``vsw`` was held only by
PMOS diodes, and in a train of pulses 6 ns apart it rose from 0.52 to
0.73 V. Charge against pulse width from 0.3 to 1.0 ns left a straight line
by 1.04 LSB at tt and 3.6 LSB at ss_cold, with 26 and 44 ps of dead time
(``pump_charge.sp`` on the first build's pumps, before any change). The
pull-downs are now 8/0.15 nfet_01v8_lvt and ``vsw`` has four diodes on four
bias units and 20 pF of decoupling, which brings the make edge to 60 to
80 ps. The linearity did not improve (1.03 LSB at tt, 4.8 LSB at ss_cold),
because the latch and inverter chain in front of the drivers shrinks a
0.3 ns pulse and swallows it at ss_cold, and ``mps1`` (eight 40/1 cascode
drains, 61.5 fF of extracted wiring) dips while both steering devices
conduct.

Five further driver variants were tried in scratch runs: NOR-interlocked
steering gates between vdd and ``vsw`` fed from ``charge`` or from a nand2
and an inverter, pull-ups from 2/0.15 to 24/0.15, and eight ``vsw`` bias
units. They gave 4.52, 1.41, 2.19, 1.36 and 3.01 LSB at tt, and none beat
the first build's drivers (1.04 LSB at tt, 5.06 at ss_cold, 0.29 at
ff_hot). ``mps1`` reads 347 fF at 1.86 mS (AC at 1 GHz, tt), so the vm
current creeps to 100 uA over about 0.5 ns after each make. A single 96/0.3
cascode would halve ``mps1`` but raises the current drop from vm 0.75 to
1.25 V at ss_cold from 0.14 % to 0.25 %, because the steering pair works at
its Vdsat there. The likely cure is triode steering switches with a defined
gap, which the headroom budget's 0.05 V switch assumes, and it needs a
review of its own. The netlist keeps the first build's master drivers, and
the row stays open.

1.20 Slave step edge terms over temperature
-------------------------------------------

The slave step's edge term (measured charge less Iup·T1 - Idn·T2, with
fixed pulses of 0.4 and 0.775 ns through kit buffers) moved from +0.065 to
-0.165 fC between -40 and 85 C at tt, about 4.9 % of the 4.69 fC step, and
about 3.8 % at ss (``pump_charge.sp`` on the first build's pumps). The slow
make of the up steering and the gate charge returned into ``vswp`` follow
mobility and threshold. The up drivers are now 4/0.15 lvt pull-downs fed
from inv_2, ``vswp`` has four 1.5/3 diodes on four bias units and 10 pF of
decoupling, and ``vswn`` has 10 pF. ``pgvs`` falls in about 40 ps and
``vswp`` stays flat while stepping. The drift is 0.97 % at tt, with a step
ratio of 0.989 (``pump_charge.sp``, the three temperatures run inside the
deck).

1.21 Slave steering tail capacitance
------------------------------------

Each up pulse moves ``sps1`` by the steering pair's threshold difference,
so ``vs`` loses C(sps1)·dVt a step. The 40/1 cascode and 5/0.15 pair of
the first build put about 33 fF on ``sps1``. The cascodes are now 10/1 (up)
and 4/1 (down), each with its single drain drawn as the source diffusion of
its pair, and the pairs are 8/0.3 and 2/0.5. A first set of ``vswp``
diodes (2/2) left the up cascode in triode at ss_cold, where ``sps1`` read
59 fF and the slave match -2.40 %. With the present rails the extracted
array gives 5.3 fF of wiring on ``sps1`` and 2.0 fF on ``sns1``, but the up
cascode still works below its Vdsat (Vds 0.12 V against 0.21 V at tt), so
its channel charge adds to ``sps1``, which reads 19 to 37 fF over the
corners against the 15 fF budget (``slave_match.sp``, AC current into the
node with every steering device off). ``sns1`` reads 8 to 11 fF.

A 3.5/2.5 ``vcps`` diode keeps the up cascode saturated and brings
``sps1`` to 11.0, 14.1 and 9.9 fF (tt, ss_cold, ff_hot), but it leaves the
up source below its Vdsat at ss_cold, and 30 mismatch samples of the slave
match gave -3.10 % at 3 sigma against 3 %. Thirty samples of two steps
from the pulse generator gave a step-charge sigma over mean of 0.068 against
0.04 (``step_mismatch.sp``, tt), with the shares of the delay cells and of
the steering pairs not separated.

1.21.1 Slave changes not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slave changes of notes 1.20 and 1.21 were sized with the 0.4 ns and
0.775 ns pulses that the pulse generator is meant to give. The pulse
generator in the netlist gives T2 = 0.20 ns at tt (note 1.22). Driven by it
in the whole converter, the new down pair's gate reached only 0.93 V of the
1.33 V ``vswn`` within the down pulse, the step came out about 4.3 mV in
place of 2.2 mV, and the 1 ns and 3 ns conversions read 26 and 86 (error
-20 LSB, ``convert`` at tt with the extracted array). A 0.6/0.5 down pair
gave -19 LSB, and the first build's control leaf with the new array gave a
slave match of -2.37 % at tt. The netlist therefore keeps the first build's
slave, whose sizes were trimmed against the pulse generator that is in it,
and the rows of notes 1.20 and 1.21 stay open until the pulse generator
gives its planned T2.

1.22 Pulse generator windows
----------------------------

The pulse generator of the first build is still in the netlist. Its down
ramp falls below the detector threshold within the charge-sharing
transient, because the share capacitor's reset releases one inverter after
the pass gate opens, and its up ramp loses about 0.55 V to the copies'
drain node, which idles at 0 V. T2 is therefore a gate delay, and T1 - T2
(375.3, 458.4 and 328.1 ps at tt, ss_cold and ff_hot, +0.1, +22.2 and
-12.5 % against 375 ps) follows gate delays and vdd. ``pulse_gen_tb.sp``
now prints T1 - T2 averaged over five steps against that nominal and saves
the ramp and share nodes. Three redesigns were made, each in a scratch
folder with its own runs at tt, ss_cold and ff_hot:

1. A switched-capacitor reference, cascoded banks steered to a dummy and a
   charge step injected through a capacitor. At tt the ramps started from
   vdd with no sharing drop, with T1 - T2 of 288 to 441 ps, spans of 2.27
   to 2.31 ns and 149 uA. At ss_cold each step ran past the 5 ns half
   period, edges were missed and the reference node climbed to vdd. The
   plate charge must be 0.55 to 0.6 of the ramp's swing, and the reference
   must stay under about 0.8 V at 1.62 V, so the step capacitor exceeded
   15 fF and each cell needed 35 to 70 uA.
2. One ramp cell used for both windows, a charge step from a plate that
   samples an open-loop switched-capacitor node, and a bank copied from
   that node's feed, so that T1 - T2 = C_plate/(sum C·M·f). T1 - T2 was
   369.4 ps at tt (-1.9 %) and 357.2 ps at ff_hot (-4.8 %), but an inverter
   detector trips only near 0.6 to 0.7 V at tt and 0.3 to 0.45 V at ss and
   -40 C, so the ramp swings 1.1 to 1.3 V, the span was 2.0 to 2.5 ns, the
   supply 191 to 225 uA, and at ss_cold every other edge was lost. The
   reference node climbed out of its PMOS source's compliance during a
   step, and 0.42/0.15 transmission gates did not conduct near 1 V at ss,
   -40 C and 1.62 V (T1 - T2 611 ps).
3. Two ramps, one a window, each parked at its own detector's trip point by
   an auto-zero switch while idle, kicked by MIM plates charged from an
   open-loop switched-capacitor level, and discharged by one NMOS bank
   steered at the sources of three cascodes. Both ramps fell linearly from
   their first picosecond at tt, but the plates charged only to 0.43 V
   against a 0.65 to 0.93 V level at tt and to 0.13 to 0.15 V at ss_cold,
   because the pass pulse of a six-inverter chain peaks at 0.85 V there
   and at ss and -40 C a pass switch conducts almost nothing between 0.85
   and 1.05 V. T1 - T2 was 321.5, 95.2 and 359.6 ps at tt, ss_cold and
   ff_hot, the span 1.50, 1.71 and 1.37 ns and the supply 134 to 212 uA. A
   single ramp re-armed at each trip had failed first, because the kit
   gates' 0.15 to 0.3 ns from crossing to kick left the ramp too little time
   below the trip point.

None of the three beat the first build's cell at every corner, so that cell
stays in the netlist and its rows stay open with the figures above. What the
analysis points to is a pass pulse several RC constants long at ss_cold with
a stiffer reference, or a comparator detector against a fixed fraction of
vdd, so that both windows run from one trip to the next.

1.23 Trip-point bench under the followers' range
------------------------------------------------

The first trip-point bench precharged both pumps to 0.65 V and 0.72 V so
that a short charge would put Vm at 0.75 V. Below 0.74 V the followers'
lvt pairs lose their tails' headroom, ``dm`` sat at 1.55 V instead of at
``vm``, and the steering then dumped the charge held on ``mps1`` into
``vm``: a 0.3 ns pulse raised Vm by 106 mV, and a 1 ns pulse by 280 mV
(scratch runs of the bench at tt, 85 C). The pumps are now precharged to
0.75 V or more, the lowest level is the 0.78 V that a zero interval leaves
on Vm, and a first run measures the master's kick and the slave's slope so
that Vm lands on the level and the staircase starts some steps under it.
The master's kick is the same parked charge that finding V2 describes.

1.24 Retiming flip-flop set at power-up
---------------------------------------

The first enable sweep counted an up pulse at 3 ns, before any enable,
because the retiming flip-flop of the pulse generator came out of the
operating point set. Only pulses after 15 ns, when the flip-flop has been
clocked with the enable low, are counted (``pulse_en_sweep.sp``). In the
converter the controller holds ``pulse_en`` low for the whole precharge, so
such a pulse ends long before an interval.

1.25 Two-stage comparator
-------------------------

The comparator must hold a steady trip point rather than decide fast. The
trip point is read by ``trip_point.py`` as the overdrive Vs - Vm at the
clock edge where the first of two high samples is taken, on the real slave
staircase, at Vm of 0.78, 1.0 and 1.26 V and at -40 and 85 C. Its spread
must stay within 0.5 mV at each corner. Three two-stage circuits were tried
against the four-stage circuit of note 1.14, each with the lvt input pair
(20/0.5), the PMOS loads whose gates are lifted by lvt followers, and a
cut-off copy of the pair with its gates swapped, so that near balance each
input sees one conducting and one cut-off gate. The trip spans below come
from a scratch wrapper of the bench that skips the points it cannot place
(five points or fewer at each corner).

1. A common-source second stage of four load copies against eight fixed vbn
   units. The static offset moved with the common mode from 1.40 to
   -0.02 mV at tt and from 2.07 to 0.30 mV at ss_cold, because the pair's
   tail lost current at 0.748 V in, and the output did not cross within
   15 ns of a 0.25 mV overdrive at tt.
2. A 60 uA tail and a second stage of four load copies on each side
   compared by a 2/1 NMOS mirror, so that the stage trips where both first
   stage outputs are equal whatever the tail current. The static offset
   stays within 0.026 mV over the common mode at every corner, the output
   crosses 3.9 to 4.7 ns after a 0.25 mV overdrive, the supply is 126 to
   143 uA, and the offset over 30 mismatch samples at tt has a 3 sigma of
   10.05 mV. The trip span is 1.61, 1.86 and 1.10 mV at tt, ss_cold and
   ff_hot, against 2.84, 3.26 and 1.80 mV for the four-stage circuit. Most
   of it is dynamic: the trip point is 0.5 to 0.7 mV at -40 C and 1.2 to
   2.1 mV at 85 C at tt, because the total gain is only about 400 and the
   output node's time constant (about 1.5 ns) grows with temperature.
3. A seven-to-one split load with half-current units and eight copies a side
   in the second stage. The gain rose only from about 310 to 400 because
   each unit's gm fell with its current, and the output crossed 8.2 ns after
   a 0.25 mV overdrive, so its trip point was not run.

The second circuit beats the four-stage circuit's trip spread at every
corner but misses the 0.5 mV row at every corner. It was put in the netlist
and run in the whole converter with the drawn array: the 0 ps and 25 ps
conversions finished, but the 1 ns conversions at tt, ss_cold and ff_hot
never raised ``done`` within 730 ns (``convert``, CI run of this build on a
clean clone, stopped after the conversions). The cause was not found in
this build, so the four-stage circuit stays in the netlist, the
specification's two-stage comparator is listed as open, and the second
circuit is kept for the next attempt. At
ss_cold its pair has Vgs = 0.63 V at 30 uA and the tail keeps 0.11 V at
0.74 V in, against 0.60 V and 0.12 V in the budget, as the four-stage
circuit did (0.108 V). The cut-off dummy pair cannot cancel the Miller part
of the input capacitance on ``vs``, so finding W3 is not closed by it.
At ss_cold, 85 C and 1.26 V the slave's steps were 0.5 to 1 mV in place of
2.5 mV, because the up source runs out of headroom there, and Vs - Vm
creeps up by about 0.3 mV/ns while Vs rests.

1.26 Slave match deck on the extracted array
--------------------------------------------

With the drawn array extracted, the operating points of ``slave_match.sp``
failed dynamic gmin stepping at every sweep and a run took more than 8
minutes at tt where the schematic took seconds; 30 mismatch samples would
have taken more CPU time than the whole converter benches. The deck now
sets ``rshunt`` to 1e12 ohm, which ties every node to ground through 1 pA
at 1 V (a millionth of 12.5 uA), and a run takes about 3 minutes on the
loaded machine. The capacitance of the steering tail nodes, which needs a
second array and chokes, moved to its own deck (``tail_cap.sp``), so the 30
samples of the match run only the DC sweeps.

1.27 Slave steps collapse on the extracted array
------------------------------------------------

On the drawn array every conversion of 1 ns or more ran to its stop time
without ``done``. A 1 ns conversion at tt, run by hand with the slave's inner
nodes saved (scratch run, 2026-12-22), showed Vs climbing about 2 mV a step
for the first steps and then 0.05 mV a step, never reaching Vm. Over the
same time the up steering rail vswp rose from 0.47 to 0.80 V and the down
rail vswn fell from 1.30 to 1.13 V, so sps1 rose from 1.35 to 1.67 V and
sns1 fell from 0.30 to 0.12 V, and both the up source and the down sink ran
out of headroom.

Cause: each step pulls pgvs and pgds down into vswp once each and draws
ngvs and ngds up out of vswn once each, so the rails carry a one-way current
of C·ΔV at the step rate. Only the bias units can take it away (the diodes
conduct in one direction only), and on two units (10 uA) the rails could
not. The extracted gate nets carried 20 to 28 fF each against 7 fF of gate,
because the gate tracks ran the length of the steering rows at least pitch
beside vcps, vcns and each other (12 fF each). With the schematic array the
same rails drifted too (vswp from 0.43 to 0.48 V in 180 ns), so the fault
was in the control leaf and the layout made it fatal.

Fixes, each run on the 1 ns deck with the extracted array (scratch runs):

- The gate tracks of the steering pairs are spaced 1.6 um further from
  their neighbours; the couplings fell from 12 fF to 3.5 to 3.9 fF and each
  gate net from 20 to 28 fF to 15 to 17 fF.
- vswp is held by sixteen bias units (80 uA) and vswn by 80 uA from ibs
  into two wide diodes in series (0.1 V of overdrive each in place of the
  0.6 V of the long diode), with 6 pF of gate decoupling each, and vcps and
  vcns have 1 pF each. The rails now move 35 and 20 mV and settle within
  about six steps.
- The slave's down drivers were minimum devices for 3 fF of gate. On the
  extracted wiring they swung ngvs and ngds only partly in the 0.2 ns down
  pulse, so T2 at the steering gates was 0.08 ns, not 0.20 ns, and the step
  came out 40 % large. 4/0.15 and 1.68/0.15 drivers pass the pulse whole
  (0.21 ns).
- vbn and vbp were single 8/2 diodes (50 uS) under some 5 pF of unit gates.
  The precharge of Vm and Vs kicked vbn by 14 mV and it took more than
  100 ns to recover, so vbn was still 8 to 9 mV off while the first steps
  were taken, several per cent of every bias unit's current. Both diodes are now four units at 20 uA;
  vbn is back within 0.3 mV by the start of the interval.

With these fixes the Vs step at tt is constant within ±2 % from the sixth
step to the comparator (alternate steps differ by about 1 %, one clock
phase against the other), and no rail or bias node moves after the sixth
step. The steps measured before and after each fix (mean of steps 10 to
30 at tt, 1 ns deck) were:

=============================================  ==========
Netlist                                        Vs step
=============================================  ==========
Schematic array, first control                 2.2 mV, rising 4 % over 36 steps
Extracted array, rails at 40 uA                3.2 mV
Extracted array, gate tracks spaced            3.2 mV
Down drivers 4/0.15                            2.4 to 2.8 mV, rising
Rails at 80 uA, series diodes on vswn          2.3 mV, flat
Bias diodes at 20 uA                           2.15 mV, flat
=============================================  ==========

The pulse generator is unchanged. A retune of it was tried and undone: the
rise of Vm over a 1 ns interval, 102 mV, includes the master's make-edge
charge, and read as a slope it gave an LSB of 21 ps at tt, so the ramp
copies were weakened by 11 % and the share capacitors enlarged. The Vm slope
inside a 4 ns charging window is 84.5 mV/ns at 27 C, and the first corners
of a CI run on that netlist (stopped, 2026-12-22) read spans of 67 codes at
tt and 62 at ss_cold between 1 and 3 ns, an LSB of 30 ps, with trim 70
needed at ss_cold. With the pulse generator as it was, the step of 2.15 mV
against 84.5 mV/ns is an LSB of 25.4 ps at tt.

The operating point of the extracted array at 1e12 ohm of ``rshunt``
failed gmin and source stepping and fell back to a transient operating
point that had not ended after 14 minutes; at 1e11 ohm it converges by gmin
stepping in seconds. Every conversion deck now uses 1e11 ohm, which moves
Vm by about 10 uV over a conversion (0.004 LSB).

The rails and bias diodes add about 170 uA to the supply current.

In the CI run on a clean clone of 93b2881 (2026-12-22), the first whole run
with every conversion finishing, the span between 1 and 3 ns at trim 32 was
-1, -8 and +8 LSB from 80 at tt, ss_cold and ff_hot, the tester procedure
trimmed to 33, 45 and 19, and the code errors after trim and offset at
0.5, 2 and 3.5 ns lay from -2 to +1 LSB at every corner. The short intervals
of 0.25 to 1.25 ns read 19, 29, 39, 49 and 59 at tt, on a line. The supply
current at tt was 0.839 mA (0.707 mA analog, 0.132 mA logic).

1.28 Slope window opened at a power-up glitch
---------------------------------------------

The temperature bench reads the LSB from the mean Vs step over a window
of steps that starts some steps after the first rise of ``up``. With the
operating point now reached through a transient operating point, ``up``
rises once near 3.7 ns while the circuit settles, so the window opened
there and took in the idle time before stepping: the CI run on a clean
clone of 93b2881 (2026-12-22) read 18.5 ps at 27 C against about 25.5 ps,
asked for trim -1 and stopped the bench at both temperatures. The window
now starts at the first rise of ``up`` after the charge pulse has ended.
``signoff sim signoff/fusvern.toml lsb_temp --corner tt`` on 6a7cac5
(2026-12-22) then read 25.69 ps at 27 C (trim 35), +0.74 % at -40 C and
-3.00 % at 85 C after that trim (limit ±8 %), +3.09 % and -0.96 %
untrimmed, and raw 171 with 69 steps of overflow margin at -40 C.

1.29 LSB of the schematic array against the extracted one
---------------------------------------------------------

The README's ``make convert`` runs the schematic of every block. On 93b2881
it read raw 110 for 2 ns at trim 32 and tt, where the sign-off benches read
89. The same deck with sign-off's netlists (extracted array, every other
block as its schematic) and the kit's corner library read 89, and with the
schematic netlists and sign-off's model header 110 (scratch runs,
2026-12-22), so the difference is the array's extraction, not the models:
the schematic array reads 21 codes (24 %) more at 2 ns than the drawn
one, whose span between 1 and 3 ns gives 25.3 ps at tt. The schematic's
0 ps and 3 ns codes were not run, so its LSB is not quoted. The slave's short down pulse (T2 about 0.2 ns) is the part most
sensitive to the gate wiring (note 1.27). The design is tuned on the
extracted array, which sign-off judges; the trim covers the difference,
but it shows that the net step still depends on the steering gates' edges
by several per cent. Not yet attributed in detail; the slave's edge-term
rows (slave_edge_drift) stay open.

1.30 Master charge of the shortest intervals
--------------------------------------------

The model's front-end runs (gate, bias, pumps and comparator, no
controller) gave Vm after intervals from 0 to 4 ns at tt with the extracted
array. With the 0.3 ns clear delay, the first 25 ps of interval added 2.75
times the charge of a later 25 ps, the next 25 ps 3.0 times, and the charge
per picosecond settled within 2 % only beyond 0.3 ns of interval. The
master's steering edges need a charge pulse of about 0.6 ns before each
further picosecond adds the same charge (note 1.19), so the shortest
intervals read too many codes. The model put this at 4.2 LSB of INL over
4 ns, which alone misses the 2 LSB limit, and it is the 3 codes between 0
and 25 ps of ``convert_zero_step``.

The clear delay is now four delay cells, about 0.6 ns at tt. With it the
first 25 ps of interval gave 1.08 times the charge of a later 25 ps, and
0.94 to 1.15 times up to 100 ps (front-end runs at tt, 2026-12-23). Five
cells gave no further gain. The offset grows by about 12 codes, which the
stored offset removes, and a 4 ns interval at trim 32 takes Vm to about
1.16 V at tt. ``convert`` at tt then read 18 and 20 codes for 0 and 25 ps
and a 3 ns less 1 ns span of 80 (``signoff sim``, 2026-12-23). The master's
own linearity from 0.3 to 1.0 ns (row ``master_charge_linearity``, a PWL
pulse into the pump alone) is unchanged and stays open.

1.31 Conversion that cannot take its first step
------------------------------------------------

In the CI run on a clean clone of b2375d9 (2026-12-23) the trimmed bench
stopped at ff_hot: the test-mode conversion of a 1 ns high phase at trim 20
failed with "Timestep too small" at 1 ps, at a node of the gate's arming
multiplexer. Every conversion's operating point needs gmin stepping, and
in 50 of them dynamic gmin stepping fails and true gmin stepping finds the
point. In this one it found a point from which the transient could not take
its first step. The same deck with spice3 gmin stepping and source stepping
(``gminsteps=50``) starts and converts. A conversion that fails in this way
is now run once more with that option. Every other conversion's deck is
unchanged, so its figures are too.

With the tester's phases opening 10 to 12 ns after ``ready`` (note 1.34),
four test-mode conversions at trim 17 and ff_hot failed in the same way
with both operating point methods, at a node of the same multiplexer
(``signoff sim`` at ff_hot, 2026-12-24). The same deck with no ``.ic`` line
failed too, so the idle state of note 1.34 is not the cause. With Gear
integration in place of the trapezoidal rule it starts from the default
operating point and runs on. A conversion whose second attempt also fails
is now run a third time with ``method=gear``.

In the CI run on a clean clone of ed82793 (2026-12-24) the trimmed bench
stopped at tt on a test-mode conversion of a 1 ns low phase at trim 34,
whose operating point was not found at all ("Transient op failed,
timestep too small"). The error named only the word "Error", so no retry
ran. With ``gminsteps=50`` or Gear the deck fails in the same way, and with
``rshunt`` at 1e10 ohm the operating point is found and the transient runs
(scratch runs of that deck over 15 ns). Such a failure is now retried too,
and the fourth attempt sets ``rshunt`` to 1e10 ohm, which moves Vm by
about 0.1 mV (0.04 LSB) over a conversion. ngspice errors now name their
whole line. In the trimmed bench at tt on ab5155b (``signoff sim``, 2026-12-24)
the two low-phase anchors at trim 34 failed the first three attempts and
started on the fourth. Their conversions had not finished when this was
written, and the high-phase anchors at trim 20 of ff_hot have not been run
with it.

1.32 Controller sampling and setup at ss -40 C
----------------------------------------------

The controller sampled ``cmp`` straight into the state, ``done``, ``raw``,
``code``, ``cmp_seen`` and ``first_count`` registers. The comparator is
continuous-time, so near balance its output can move at any point of a
tick, and a metastable sample could settle differently in each of those
registers. ``cmp`` now passes one flip-flop (``cmp_sync``), which loads it
only in COUNT, so no sample taken before counting reaches a decision. The
glitch filter judges that sample together with the count of the same edge
(``count_delayed``), so the decision is the earlier one delayed by exactly
one tick. ``ready`` and ``pulse_en`` fall one tick later, and the slave
takes one more step, which no code sees.

Worked by hand, a trip on the first counting tick, a trip at count 239, a
lone high sample and an overflow give the same ``raw`` as before. A scratch
Icarus bench then drove the earlier and the present RTL with the same
inputs over 20,000 conversions (2,589 of raw 0, 329 stopped by the
comparator at raw 236 or more, 882 overflows and 2,527 timeouts). ``raw``,
``code`` and ``overflow`` agreed in every one, ``ready`` and ``pulse_en``
fell one tick later, and ``done`` rose two ticks later.

At ``ss_n40C_1v60`` setup missed by about 0.3 ns on the path from
``count`` through the select of the stop value and the offset subtraction
into ``code[7]``. The flow repairs only against its slow (100 C) and fast
corners, and at 1.60 V the ss cells are slower at -40 C. The decision now
loads ``raw``, ``overflow`` and a ``finishing`` flag, and ``code`` and
``done`` follow one tick later, so ``done`` rises two ticks later than
before in all. With that stage alone the routed design still missed at
ss -40 C by 3.5 ps, on a path from the ``offset`` port through a hold
buffer of 1.14 ns into the subtraction. With ``offset`` registered it
missed by 83 ps on the subtraction from ``raw`` to ``code[5]``, and with
the saturation test moved to the decision tick it missed by 0.30 ns.

``offset`` is now held from the tick that enables the pulse generator, in
place of the tick that raised ``done``, and the subtraction is split over
two ticks. The low nibble and its borrow are loaded with ``raw``, and the
high part and the saturation follow with ``code``. A scratch check over
every raw and offset gave the same code as the single subtraction.
``make logic`` then gave 0 failures, 0 behavioural mismatches and 0
unknown outputs, and the planted fault
(``tests/faults/logic_single_sample_filter.patch``, regenerated for the
present RTL) still fails the logic bench. The figures of the routed
design are given below (``nice make flow``, 2026-12-23). There were no
route violations.

=========  ==============  ================  ===============
Corner     Liberty         Setup slack (ns)  Hold slack (ns)
=========  ==============  ================  ===============
slow       ss_100C_1v60    0.3135            0.2573
fast       ff_n40C_1v95    1.8435            0.1572
slow_cold  ss_n40C_1v60    0.2305            0.1636
=========  ==============  ================  ===============

The worst setup path at ss -40 C is now the ``pulse_en`` output through
two hold buffers, and the ``code`` paths keep 0.24 ns or more.

In the transistor conversions of 2 ns at trim 32 of the ``agreement``
bench (``signoff sim`` at tt, ss_cold and ff_hot, 2026-12-23), the present
controller read raw 98, 99 and 104, as the earlier one did in the CI run
of b2375d9, and ``done`` rose 10.0 ns later at every corner (628.3, 633.6
and 658.1 ns from the start of the run).
The added registers raise the supply current while converting from
0.841 to 0.888 mA at tt (``supply`` bench in the CI runs of b2375d9 and
a855746), against a limit of 0.9 mA, so that row now has 1.4 % of margin.

1.33 Conversions stopped for want of memory
-------------------------------------------

A CI run on a clean clone of 6349582 (2026-12-23) ended SIGNOFF FAIL in
117 minutes. Eight conversions of the ``trimmed`` and ``lsb_temp`` benches
ended with "exit -9", and the kernel log shows the out-of-memory killer
stopping ngspice runs of about 0.73 GB each. Every ngspice run holds about
0.75 GB once the kit's models are read, whatever its length (a 40 ns run of
a conversion deck peaked at 735 MB), and the machine has 23 GB. The
sign-off run starts about 30 runs at once, and five more model and flow
runs of a working copy shared the machine at the time, which also pushed a
model staircase at ss_cold past its 30-minute time-out and the ``flow``
bench past its 45 minutes. The CI of b2375d9 had passed the same peak with
one extra run.

Every ngspice run that the project's scripts start now takes one of a fixed
number of slots shared by the whole machine (lock files under
``/tmp/fusvern-ngspice-slots``), 23 on this machine, which keeps these runs
within three quarters of the memory and leaves the rest to the decks that
sign-off runs itself and to the flow. A run waits for a slot only at the
peak of the first wave of conversions, and the machine stays fully loaded
then, so the wall time is still set by the CPU time. Fewer slots would
hold the model benches, whose many short runs would queue behind
conversions of half an hour, past their time-outs.

1.34 Dummy nodes and bias rails after a long idle
-------------------------------------------------

The controller held ``pre`` low in idle, so Vm and Vs floated between
conversions. At ff_hot leakage lifts them to about vdd - 0.19 V (1.79 V),
and each follower keeps its dummy node beside its output (dm at 1.76 V).
The precharge after ``arm`` reset Vm and Vs but not dm and ds, and the
master follower's two-unit tail slews dm down at about 14 mV/ns, so at
``ready`` dm still lay about 0.8 V above Vm, and the slave's ds 0.4 V above
Vs. The master's charge grows with dm - Vm when it is steered over, so a
conversion's code depended on how long after ``ready`` its interval
opened. The benches had not seen it, because their operating point (with
``rshunt``) leaves Vm at 0.34 V, from which the follower pulls dm up
within the precharge, and because every interval opened 28 ns after
``ready``, anchors and checks alike.

The ``convert`` bench now adds two 1 ns conversions at trim 32 opened 10
and 300 ns after ``ready``, against the 1 ns conversion opened 28 ns after
it (row ``convert_start_delay``). The ``trimmed`` bench takes the tester's
phases as the first whole ones after ``ready`` (an 11 ns tester clock, 10
to 12 ns after it) and opens the normal-mode checks of 0.5, 2 and 3.5 ns
300, 60 and 150 ns after it. To show the fault, both benches first started
these conversions from the idle state above, with Vm and Vs set to vdd -
0.19 V by ``.ic`` and the dummy nodes left to their followers. At ff_hot
the 1 ns conversions then read 92 and 55 codes against 60, and the
procedure's gain codes were 88, 88, 191 and 192, which give trim 3
(``signoff sim`` at ff_hot, 2026-12-24, commit 3c67488). The saved
waveforms show dm at 1.50 V and Vm at 0.75 V when the interval opened 10
ns after ``ready``, and Vm drooping about 15 mV over the next 30 ns while
dm fell.

The first attempt reset dm and ds to ``vpre`` with their own switches
during ``pre``, at the sizes of the Vm and Vs switches, and left ``pre``
low in idle. From the same idle state the 1 ns conversions at ff_hot then
read 62 and 60 against 61, and the procedure found trim 17, but at tt the
10 ns conversion read 60 against 58. At ss_cold the 10 ns conversion never
raised ``done`` and the 1 ns tester phases read raw 0, which was not
examined further. The waveforms at tt (scratch runs of the same decks with
the inner nodes saved) show the cause of the tt figure. From the idle
state the master's source and cascode units sit out of saturation
(``mps1`` at 1.61 V against 1.39 V in use), and their return during the
precharge pulls the cascode rail ``vcpm`` 95 mV down through the cascodes'
gate charge. Its diode on one bias unit (5 uA) restores it with a time
constant of about 25 ns, so 10 ns after ``ready`` ``vcpm`` lay 30 mV under
its level in the conversion from the operating point, and the same 1 ns
interval raised Vm by 126.5 mV against 122.4 mV. The dm switch also held
dm at Vm during ``pre``, and after it the follower moved dm to its own
offset (about +7.5 mV at tt) within about 10 ns.

The mend keeps the nodes in range while the part idles. ``pre`` is now high
in IDLE and during reset as well as in PRECHARGE (``rtl/fusvern_ctrl.sv``),
so Vm, Vs and the dummy nodes are held at ``vpre`` between conversions, and
``arm`` adds the 8 ticks of precharge as before. The switches on dm and ds
stay, now at a quarter of the Vm and Vs switches for a quarter of the
capacitance, so that one precharge clears every pump node from any state
and the four nodes move alike when ``pre`` falls. The reference model, the
testbench, the behavioural view and the planted logic fault follow the
RTL, and ``make logic`` gives 0 failures, 0 behavioural mismatches and 0
unknown outputs, while the planted fault still fails the bench. From the
idle state of ``.ic`` the 1 ns conversions then read 59 and 58 against 58
at tt, 63 and 63 against 63 at ss_cold and 61 and 60 against 60 at ff_hot
(``signoff sim`` of ``convert``, 2026-12-24). In the ``trimmed`` bench from
that state, the tester phases at ss_cold still carried the recovery of
``vcpm`` (the 3.5 ns check read 4 codes low), and at ff_hot the ``.ic``
left the test-mode decks at trim 17 with an operating point from which no
method of note 1.31 could take the first step, while the same decks
without it start with Gear integration.

The controller no longer lets Vm float, so that state is now reached only
at power-up, where the bias needs microseconds to settle anyway. The
benches therefore start from the operating point again, where the
controller's outputs are still low and Vm sits at 0.34 V, and the reset's
precharge brings every pump node to ``vpre`` from the first nanosecond, 20
ns before ``arm``.

In the CI run on a clean clone of ed82793 (2026-12-24) the 1 ns
conversions opened 10, 28 and 300 ns after ``ready`` read 59, 58 and 58 at
tt, 63, 63 and 63 at ss_cold and 60, 60 and 60 at ff_hot, so
``convert_start_delay`` reads +1, 0 and 0. The code rows did not all hold.
At ss_cold the procedure found trim 45 and offset 29, and the checks at
0.5, 2 and 3.5 ns, opened 300, 60 and 150 ns after ``ready``, read +1, -1
and -3 LSB. The three checks lie on one line of 38.7 codes a nanosecond,
3 % under the 40 that the test-mode anchors (11.5 ns after ``ready``)
gave, and at trim 32 the test-mode gain codes spanned 72.5 codes over 2 ns
against 71 for the normal-mode conversions of ``convert`` opened 28 ns
after ``ready``. Three scratch conversions of 3 ns at ss_cold and trim 45
(commit 7cba181's benches, 2026-12-24) read 146 in normal mode opened 11
ns after ``ready``, 147 opened 150 ns after it, and 149 as a test-mode
high phase opened 9.5 ns after it. The lead therefore moves the
normal-mode code by one at most, and the test mode reads 2 to 3 codes
more at the same lead. The 11 ns tester clock runs on through the count
with twice the edges of the 23 ns clock of the earlier benches, under
which these rows held, so charge that each ``start`` edge couples into Vm
during the count is the first suspect. Note 1.35 tests it. At tt and ff_hot test-mode conversions of the anchors could not
be started (note 1.31), so those code rows were not measured.

1.35 Tester clock edges during the count
----------------------------------------

The ``trimmed`` bench of note 1.34 let its 11 ns tester clock run on
through every test-mode count, so the gain and anchor conversions met
edges of ``start`` while stepping and the normal-mode checks did not. At
ss_cold this read as test-mode codes 2 to 3 above normal-mode ones at
trim 45, and the 3.5 ns check at -3 LSB (note 1.34). Which path carries
an edge into Vm, Vs or the comparator was not traced. A tester clock of
10 ns, in step with ``clk``, puts every edge at one point of each tick.

A tester phase is now converted with ``start`` held still from the end of
the converted phase until ``done``, as section 3.2 of the datasheet now
asks. The first 3 ns phase of the gain step (2993.75 ps, trim 32) is
converted a second time with the 11 ns clock running until ``done``, and
the difference is printed as ``free_clock_move_lsb`` (stretch row
``tester_clock_free``). In the CI run on a clean clone of 2e85bf9
(2026-12-24) it read 138 against 138 at tt, 136 against 135 at ss_cold
and 149 against 149 at ff_hot, so one code at ss_cold and none at the
other corners at this trim (the bench's log; the row has no figure in that
run, because the bench stopped at ff_hot after printing it). With the held clock the gain codes at ss_cold
were 64, 64, 135 and 136 (72.5 codes of span under the free clock, 71.5
now), and the procedure found trim 47 in place of 45.

In the same run the procedure found trim 34 and offset 20 at tt, and the
checks at 0.5, 2 and 3.5 ns read -1, -1 and 0 LSB. At ss_cold it found
trim 47 and offset 30, and they read 0, -1 and -1 LSB. The five short
intervals at tt read 29, 39, 49, 59 and 69, on their line. At ff_hot the gain step
gave trim 20, and both high-phase anchors at trim 20 again failed to take
their first step (at 4 ps, on an inner node of the gate's arm multiplexer)
by all four methods of note 1.31, so the code rows there were not
measured. Two scratch runs of that deck in the same state (``.spiceinit``
included), stopped at ``ready``, took the first step and reached
``ready``: one with Gear integration and ``rshunt`` at 1e10 ohm, one with
the default method and ``cshunt`` of 10 aF on every node. Neither is in the
benches yet, and neither has run a whole conversion.

1.36 Kit cells as extracted, and the controller's supply
--------------------------------------------------------

Every transistor bench took the kit cells from the kit's bare netlists,
which carry no junction areas and no wiring, and the supply bench drove
the gate-level controller's tick pins from an ideal source, whose charge
no supply counted. The converter's command benches then listed every
kit cell in ``signoff/fusvern.toml`` with ``parasitics = "c"``, so that
sign-off writes each as Magic extracts it from the kit's layout ahead of
the blocks' bare copies, and a bench fails when a kit cell that its deck
instantiates is not first defined as extracted (note 1.37 says which
benches run which cells now). The gate-level
controller takes its cells from the same netlist, and its tick passes a
kit ``buf_2`` and a clock buffer on the controller's supply.

On these cells, with the tick through ``buf_2`` and one ``clkbuf_16`` for
the first controller's 79 flip-flops, the supply bench read 0.732 mA for
the analog part and 0.515 mA for the controller, 1.247 mA in all at tt
against 0.9 mA (``signoff sim`` at tt of this netlist, 2026-12-24). The
controller clocked all 79 of its flip-flops on every 5 ns tick in every
state, and clock pins take most of its current.

Mend. The controller gates its tick per register group: the arm
synchroniser on every tick; the timer and ``ended`` synchroniser in
precharge and wait; the comparator samples, the low count and a two-bit
step history in the count; the high count on a carry of the low one; the
state, status, offset, ``raw`` and ``code`` on a change of state. The
count of the previous tick and of the one before, which two 8-bit
registers held, are now the count less the last one or two steps, so 14
flip-flops fewer are clocked while counting. The attempts, each a
gate-level run of the recorded 2 ns conversion at tt (scratch runs):

1. Gates as a latch and an AND from synthesis, the arm synchroniser on
   the bare tick: the controller never left idle. The gated tick of the
   41 state and result flip-flops, on one ``and2_0``, came 0.23 ns after
   the arm synchroniser's, which changed ``arm_rise`` under it (a hold
   race).
2. The kit's ``dlclkp`` in each place, the arm synchroniser behind an
   always-enabled gate, and the group of 41 split in two with gate
   strengths chosen so that the gated ticks come 0.15 to 0.25 ns after the
   tick: ``raw`` 108 as the conversion, and 0.172 mA over the conversion
   with the ``clkbuf_16``, 0.904 mA in all.
3. The subtraction of the step history held at zero until ``cmp_sync``
   rises, so that its gates stop switching on every step: 0.151 in place
   of 0.163 mA while counting (200 ns runs). The ``clkbuf_16`` drove only
   the six gates now; a ``clkbuf_4`` in its place gives the same 0.23 ns
   delay, and the two buffers draw 19 in place of 36 uA.

The gate-level run of the final netlist at tt did not finish within the
30 minutes that the bench then allowed it (it now has 80). A second
``signoff sim`` of the supply bench at tt, alone on the machine
(2026-12-25), read 732.5 uA for the analog part and 143.0 uA for
the controller, 0.875 mA in all against 0.9 mA, with the gate-level
controller's raw 108 and ``done`` as the conversion's.

The same cells stopped the ``trimmed`` bench at ss_cold: its test-mode
conversions ran past their hour. Over the first 4 ns of such a deck, KLU
took 16,436 Newton iterations for 512 time points on the extracted cells,
and the default solver 571 for 144; over 150 ns the default solver took
140 s where KLU had taken 113 s on the bare cells. No single cell caused
it (one extracted cell type at a time took 4 iterations a point; inv_1
and buf_1 together, 17). Decks on the extracted cells run without KLU.

The extracted cells also move the converter's figures. The 2 ns
conversion at trim 32 and tt of the supply bench read raw 108, where the
bare cells gave 98. A CI run on a clean clone of d00cb27 (2026-12-25) was
stopped after 76 minutes, with the ``trimmed`` bench still in its gain
step at every corner (8 of its 15 gain conversions done) and its ngspice
runs sharing 8 cores at a load of about 23, so no whole CI run of this
netlist exists. Its ``convert`` bench had finished at tt and ff_hot: at
trim 32, raw 70 and 146 at 1 and 3 ns at tt (-4 LSB, at the edge of
``convert_typical``), and 66 and 148 at ff_hot (+2 LSB); the 25 ps step 1
code and the start delay 0 at both. At ss_cold, ``signoff sim`` of the
same bench on the same analog netlist (before the last change to the
controller, whose sequence is the same tick for tick) read 80 and 145
(-15 LSB against -16), a 25 ps step of 0 and a start delay of 0. The
``trimmed``, ``lsb_temp``, ``model`` and ``trip_point`` figures on these
cells have not been measured.

1.37 CI time with the kit cells as extracted
--------------------------------------------

With every converter bench on the extracted kit cells (note 1.36), a CI
run would not end within the 120 minutes in which it lands. Single
conversions of 1 ns at trim 32 and tt, each run alone with
``/usr/bin/time`` (2026-12-25, user CPU):

=====================================  ======  ===========  =========  ==========
Kit cells, solver                      raw     Accepted     Rejected   CPU s
=====================================  ======  ===========  =========  ==========
extracted, default                     70      15,794       5,961      490
bare, default                          58      14,128       5,079      284
bare, KLU                              58      14,152       5,084      231
=====================================  ======  ===========  =========  ==========

The time points and Newton iterations (88,835 against 79,186) follow the
length of the conversion, and each iteration costs about 1.6 times as
much on the extracted cells, whose MOSFETs carry junction areas and whose
nets are joined by coupling capacitances. The same conversion took 617 s
at ss_cold and 483 s at ff_hot. KLU on the extracted cells did not leave
gmin stepping at the operating point at tt or ss_cold within three
minutes. A larger maximum step (``tran 1n`` or ``500p``, 497 s and 519 s)
and ``itl4=25`` (221 s against 223 s over the first 220 ns of a 2 ns
conversion) gave nothing. ``xtrtol`` 10 and 14 cut 17 and 22 % over the
same 220 ns, but moved the mean of the last 12 Vs steps by +2.4 and
+0.9 % and tripled their spread, so no tolerance was eased. The ``model``
bench at tt took 2,852 s of user CPU with up to 14 runs on the machine,
and the ``trip_point`` bench 320 s.

Added up from these figures, a sign-off with the ``convert``, ``trimmed``,
``lsb_temp`` and ``model`` benches on the extracted cells needs some 1,100
CPU minutes, of which the conversions are about two thirds, and more than
140 minutes on 8 cores. Those four benches therefore run the kit's bare
cells with KLU in CI (their commands set ``FUSVERN_KIT_CELLS=bare``, and a
deck that mixes the two fails), and ``supply``, ``trip_point`` and
``startup`` run the extracted cells. ``make extracted`` runs the
``convert`` bench at every corner and the tester procedure at ss_cold on
the extracted cells outside CI (``signoff/fusvern_extracted.toml``), and
the datasheet takes their figures from it; the pending row
``extracted_kit_cells`` keeps the other rows on those cells open.

``make extracted``'s ``convert`` bench (2026-12-25, 10,945 s of user CPU
for the three corners, alone on the machine for most of its 34 minutes)
read, at trim 32:

=========  ======================  ===========  ==========  ============  ===========
Corner     Raw at 0, 25 ps, 1, 3   Gain error   25 ps step  Clear delay   Trim
           ns                      (LSB)                    (ns)          estimate
=========  ======================  ===========  ==========  ============  ===========
tt         32, 33, 70, 146         -4           1           0.874         39
ss_cold    47, 47, 80, 145         -15          0           1.551         61
ff_hot     25, 26, 66, 148         +2           1           0.620         29
=========  ======================  ===========  ==========  ============  ===========

The start delay was 0 at every corner. The clear delay is the charge
pulse of the zero interval (``clear_delay_ns``, which the bench now
prints); the gate bench reads 0.50, 0.84 and 0.37 ns on the bare cells.
The codes are those of the CI run of d00cb27 at tt and ff_hot and of the
``signoff sim`` at ss_cold of note 1.36, so these runs repeat them. The
trim estimate is ``trim_needed`` from the single 1 ns and 3 ns
conversions. At ss_cold it is 61, past the 60 of row ``trim_code`` and
two codes from the DAC's last, where the bare cells give 47.
``make extracted``'s tester procedure at ss_cold (2026-12-25, alone on the
machine for its last 31 minutes) read gain codes 81, 82, 146 and 147 at
trim 32, found trim 61 and offset 57, and the checks at 0.5, 2 and 3.5 ns
read +1, -1 and 0 LSB. On the extracted cells the trim at ss_cold therefore
misses ``trim_code`` by one code, with two codes of the DAC left; the code
rows hold.

Two changes make the CI shorter without moving a row:

- The offset is found from two conversions at the new trim, 1 ns as a
  high phase and 3 ns as a low phase, as the architecture's section 4
  allows, in place of four: round((c1 + c3)/2) - 80 still stands at 2 ns
  and cancels the pin's rise against fall skew (``test_procedure.py``).
- The tester clock's free-running twin of the first 3 ns phase, a printed
  figure only (row ``tester_clock_free``), is converted at tt alone.

A whole ``.ci/run`` on a clean clone of 3b9881f with an empty HOME
(2026-12-25) took 1 h 47 min of wall time and 702 min of user CPU on 8
cores, and ended with ``signoff/pumps.toml`` SIGNOFF PASS and
``signoff/fusvern.toml`` SIGNOFF OPEN, every failing row on the pending
list and the three planted faults caught. Two scratch ngspice runs shared
the machine for 11 of its last 31 minutes and up to five at nice 19 for
the other 20. Its spec stage took 5,498 s. Every bench but ``supply`` had
ended 77 minutes into the run; the supply bench had started 51 minutes
into it, behind the first wave of benches, and its conversion (23 minutes
with some twenty runs on the machine) and gate-level run (18 minutes) ended
the stage. The fault stage, mostly the model bench at three corners on the
copy with the short clear delay, took 856 s. One change since shortens
that tail: the gate-level run uses KLU and saves only the vectors it
reads, which took 624 s of user CPU in place of about 18 minutes on the
same deck and read 143.01 uA and raw 108 as before. A second, ngspice at
nice 5 in every converter bench but ``supply``, was taken out again
(note 1.38). The ``flow`` bench passed its 15-minute time-out again.

A third was tried and left out: the model's two trip staircases ended
once the comparator had stayed high for about five steps (a 1 Mohm and
8 fF probe on ``cmp``), in place of running all 120 steps. The 1012.5 ps
staircase at tt then ended at 451 ns in place of 682.5 ns (298 s of user
CPU), but the probe's node changed the time steps, and the step read
2.2918 mV against 2.2958 mV and the trip bracket -0.89 to +1.31 mV against
-0.67 to +1.47 mV. ``model_agreement`` stands at -1 and +1, the edges of
its limit, in the last CI run, so a change that moves the model's trip
point by numerical noise was not taken for about 5 CPU minutes a corner.

1.38 A bench without its figure on a loaded machine
---------------------------------------------------

The CI run of aaed3ea (2026-12-25) ended SIGNOFF FAIL after 6,973 s: the
planted fault ``gate_short_clear_delay`` could catch nothing, because
``spec:inl_slope`` had already failed without it in the spec stage. Run
alone with ``signoff sim`` at each corner on a fresh clone of that commit,
the ``model`` bench read ``inl_slope`` 0.167, 0.824 and 0.749 LSB at tt,
ss_cold and ff_hot, the figures of the CI run of 3b9881f, so the bench lost
its figure to its run, not to the circuit. The part of that CI's output
that was kept begins after the spec stage, so its error line was not read.

Cause, as inferred: that commit started ngspice at nice 5 in every
converter bench but ``supply`` (note 1.37), while the sign-off's own block
decks run at nice 0. With more runs than cores, a run at nice 5 gets about
a third of the share of one at nice 0, so one of the model bench's block
runs could pass its 30-minute time-out. The CI run of 3b9881f, without the
nice, gave every figure of the bench. Fix: ngspice starts at its bench's
priority again.

A failed conversion now also ends the others of its group, since a bench
uses a group's figures together. At ff_hot the trimmed bench's first
offset anchor at trim 20 cannot take a first step (note 1.31). In the CI
run of 3b9881f its four partner runs went on for some 86 minutes of run
time after it had failed; alone with ``signoff sim`` (2026-12-25), the
group ended 86 s after it began, and the whole bench
took 12 min 42 s of wall time and 2,443 s of user CPU.

The CI run of 3b29aea (2026-12-25, stopped in its fault stage to leave
time for the next) ended its spec stage after 6,587 s, SIGNOFF OPEN, with
every figure of the model bench and every failing row on the pending
list. The same conversions took 30 to 40 % longer than in the CI run of
3b9881f (the trimmed bench's gain runs at tt 23 to 45 minutes against 16
to 36), with the same 22 run slots, which points to a slower machine
that day; the cause was not measured.
The ``supply`` bench started only 71 minutes into the stage: each
converter bench holds one of sign-off's run tokens while its conversions
run side by side in the slots, and the sign-off starts its rows' runs in
the order of the rows, so the 33 runs of ``slave_match`` and the three of
``followers`` took the tokens that the first wave freed, and the supply
bench's conversion and gate-level run followed them and ended the stage.

Giving that sign-off half as many tokens again as cores (``signoff run
-j 12``) was tried in the CI run of b06caf1 and taken out again. The
supply bench then started 27 minutes into the stage, but with some 25
runs on 8 cores the model bench's block runs passed their 30-minute
time-out at tt and ss_cold and the trimmed bench its 100 minutes at tt
and ss_cold, so the stage lost those rows' figures. The CI time is bound by the
user CPU, not by the order of the runs.

1.39 Run slots one a core, and the order of the benches
-------------------------------------------------------

The CI run of 444b9f1 did not end within CI's 120 minutes; the part of its
output that was kept ends in the sign-off of ``signoff/fusvern.toml``.
With 22 run slots (note 1.33) some 35 ngspice runs shared the 8 cores
at the start of a sign-off, so every run took several times its own CPU
time: a chain of runs that a bench makes one after another (the supply
bench's conversion and its gate-level run, the trimmed bench's two groups)
took as many times longer, the model bench's runs came near their
30-minute time-outs (note 1.38), and the benches that sign-off starts last
ended the stage alone on a machine that was otherwise idle.

The runs now take one slot a core (and no more than three quarters of the
memory hold), so no run shares a core with another of the project's runs.
A free slot goes to the waiting run of the lowest priority number, then
to that of the bench that started first, so a bench's later runs are not
held up by the runs of benches started after it. A run's time-out counts
from its slot, and a waiting run whose group has failed leaves the queue.
Sign-off starts a row's runs in the order of the rows, the rows of the
specification's limits first, whatever the order of the included files
and of the benches (a scratch configuration of five one-line decks,
2026-12-26), and a bench holds its run token while its runs wait for
slots. A CI run of 99ce1f7 with the slots and that order alone showed
both at work: 50 minutes into the sign-off the trimmed bench's first group
at ss_cold had only just begun, because the convert, trimmed and
lsb_temp benches at the other corners had started a few milliseconds
before it and took every slot first, and the supply and model benches had
started but not yet run, behind the 33 runs of ``slave_match`` that held
the free tokens; it was stopped there. The benches whose runs follow one
another in the longest chains now take the lowest priority numbers in
their commands (trimmed and supply 1; convert, lsb_temp and model 2), and
the sign-off has twice as many tokens as cores, so that every bench starts
at once while the slots keep the ngspice runs to one a core. A CI run of
83ce23d with these ran the trimmed and supply benches' runs first, but the
``trip_point`` bench, which sign-off starts some 14 minutes in and gives
60 minutes, had none of its runs started 37 minutes in, behind some 40
waiting runs of priority 1 and 2, and was stopped there. It now takes
priority 1, as a short bench that starts late.

A whole ``.ci/run`` on a clean clone of e58becd with an empty HOME
(2026-12-26, 8 cores) took 7,632 s of wall time and 904 min of user CPU,
and ended with ``signoff/pumps.toml`` SIGNOFF PASS and
``signoff/fusvern.toml`` SIGNOFF OPEN: 26 of 47 items passed, every failing
row on the pending list, and the three planted faults caught. Its spec
stage took 6,162 s and its fault stage 1,389 s; one ``lsb_temp`` run of 16
minutes at 85 C (below) shared the machine from 97 to 113 minutes into
the run. The runs held one a core, with two to four of sign-off's own decks
beside them, so the CPU time is the work itself; it is 29 % more than the
702 min of the CI run of 3b9881f on the same netlists, for a cause not
measured (note 1.38 records a day on which the same conversions took 30 to
40 % longer). The last chain was ``lsb_temp``: its first runs (priority 2)
waited 75 minutes behind the ``convert`` bench's, which started a few
milliseconds earlier, and its whole 4 ns conversion at -40 C, 19 minutes of
one core, ended the stage beside the model bench's last staircases.

Three changes follow, not yet measured in a whole CI run:

- ``lsb_temp`` takes priority 1, as a bench whose runs follow one another.
- At 85 C the trimmed 4 ns run of ``lsb_temp`` stops after its slope
  window, as the others do; the overflow margin is judged at -40 C only,
  where the LSB is longest. Up to the window the run takes the same time
  points (the largest step is the 100 ps of ``tran``), and ``signoff sim``
  at 85 C read ``lsb_ps`` 24.0429, as the whole run of the CI did.
- A run takes a slot no sooner than 2 s after it joins the queue, so that
  the runs of benches started at the same moment have all joined it and
  the first slots go by priority, not to the first comers.

The sign-off stays bound by its user CPU: at 904 min it needs some 113
minutes on 8 cores however its runs are ordered, against CI's 120.

Three printed rows show figures that the notes and the datasheet quote:
``supply_analog`` and ``supply_logic``, the analog and logic parts of
``supply_current``, and ``staircase_trip``, the comparator's trip
overdrive on the real staircase that the model takes.

Benches alone at tt with ``signoff sim`` (2026-12-26, user CPU of the whole
command, up to four other benches on the machine):

====================  ====  =========  =======================================
Bench                 Runs  CPU s      Note
====================  ====  =========  =======================================
model                 23    2,464      11 min 25 s of wall time; each trip
                                       staircase 580 to 590 s, the 2 ns
                                       conversion 679 s
slave_match           31    1,603      52 s a run, see below
step_mismatch         31    1,035
trip_point            1     404        kit cells as extracted
gate                  1     267
pulse_en_sweep        1     214
flow                  1     189        2 min 41 s of wall time
pump_charge           1     140
comparator_offset     31    122
comparator            1     105
pulse_gen             1     97
tail_cap              1     13
followers             1     7
====================  ====  =========  =======================================

A ``dc`` sweep in ngspice's HSPICE mode (``ngbehavior=hsa``, as the kit's
set-up and sign-off select) finds a whole operating point, gmin stepping
included, at every point, where the default mode starts each point from the
last. A ``slave_match`` run at tt without mismatch took 32 s, against 4 s
in the default mode, with the same currents to seven digits (scratch runs,
2026-12-26); a mismatch sample took 51 s. The capacitance deck of the model, one ``ac`` a level, pays the
same (139 s at tt).

1.40 The last chains and the machine's speed
--------------------------------------------

The CI run of 469dab3 did not end within CI's 120 minutes. The kept part of
its output ends in the sign-off of ``signoff/fusvern.toml``, where row
``staircase_trip`` reads no value at ff_hot: the model bench there had not
finished after its 100-minute time-out. Its runs (priority 2) had waited
behind those of the priority-1 benches, and the time-out counts from the
bench's start, not from its runs' slots.

Where the CPU of the CI run of e58becd went, from the time ngspice read
each deck to the time its log was written (the runs held one slot a core):
the trimmed bench 355 minutes (9 to 15 conversions a corner), ``convert``
161, ``model`` 122, ``lsb_temp`` 63, ``supply`` 36 and ``trip_point`` 19;
sign-off's own decks some 87 minutes by the profile of note 1.39; and the
fault stage 150, nearly all of it the model bench at three corners on the
copy with the short clear delay. The model bench's four long runs a corner
(the 2 ns conversion and three staircases, 3 to 12 minutes each) make the
fault stage's twelve long runs two waves on 8 slots, about 19 minutes at
least.

A replay of those run times on 8 slots (a scratch script that keeps each
bench's groups in order and its worker counts, without sign-off's own
decks) gave the end of the converter benches between 88 and 97 minutes for
every order tried: the present priorities with the first-started bench
first, the longest simulated time first within a priority, and every bench
at one priority. The priorities therefore stay; the stage is bound by its
CPU time.

Three changes:

- The planted fault ``gate_short_clear_delay`` is judged on row
  ``inl_slope_typical``, ``inl_slope`` at tt with the same limit. A fault
  simulates the row it names at that row's corners, so the fault stage runs
  the model bench at tt alone (41 minutes of CPU) in place of three
  corners (some 150). The fault read 4.89 LSB at tt against 2 in the CI
  run of 3ed62ff below (5.04 in note 7.4), and ``inl_slope`` still holds
  the limit at every corner in the spec stage.
- At ff_hot the trimmed bench's 1 ns high anchor takes no first time step
  at trim 20 (pending row ``code_3p5ns``). In the CI run of e58becd its four
  tries took 9 minutes, and by then the other four runs of its group had
  run 4 to 9 minutes each, 24 minutes of CPU with nothing read. That anchor
  now runs first and alone, and the rest of its group after it; at tt and
  ss_cold the bench's chain is some 10 minutes longer and its CPU the same.
- The converter benches (``convert``, ``trimmed``, ``lsb_temp``,
  ``supply`` and ``model``) have a sign-off time-out of 115 minutes in
  place of 100, as their runs wait for slots within it.

The machine's speed is not constant. The 1 ns conversion at trim 32 and tt
of the CI run of e58becd (raw 58) took 384 s of wall time there, beside
seven other runs; the same deck took 465 s of user CPU beside two others
and 381 s alone, ten minutes apart on the evening of 2026-12-26. Three
runs of the ``slave_match`` deck in a row took 3.5 to 5.4 s. The same
sign-off can therefore take some 20 % more or less wall time from one run
to the next.

The maximum time step is not what sets the conversions' cost. The same
deck with ``tran``'s maximum step at 250 ps and at 1 ns in place of the
default 100 ps, the three side by side, took 447 and 421 s against 465 s,
with the same raw code (58) and a charge pulse of 1.5047 ns against
1.5030 ns: the time points are set by the clock edges (section 2.1). No
maximum step was changed.

A whole ``.ci/run`` on a clean clone of 3ed62ff with an empty HOME
(2026-12-26, 8 cores, nothing else on the machine) took 7,517 s of wall
time and 905 min of user CPU. ``signoff/pumps.toml`` ended SIGNOFF PASS
and ``signoff/fusvern.toml`` SIGNOFF OPEN: 27 of 48 items passed, every
failing row on the pending list, and the three planted faults caught. The
spec stage took 6,624 s and the fault stage 791 s, the model bench at tt
ending with its two trip staircases after 12.5 minutes. Every row but the
new ``inl_slope_typical`` read as in the CI run of e58becd. The slots were
full until 108 minutes into the spec stage, the model bench's runs last
(priority 2, behind ``convert``). The per-run CPU was higher than in
e58becd's run: ``trimmed`` at tt took 209 minutes against 161 for the same
15 conversions, so the two changes that took some 125 minutes of CPU out
left the total where it was. The same replay of this run's times put the
end of the converter benches at 99 minutes with the present priorities and
at 104 to 109 with the model bench first or every bench at one priority.
On this machine the CI is therefore past its 120 minutes by about 5; at
the per-run CPU of e58becd's run it would take some 108 (an estimate, by the
ratio of the CPU times).

1.41 Parallel kit devices joined in the command benches
-------------------------------------------------------

The CI run of 3ed62ff (note 1.40) did not land either, and a whole
``.ci/run`` must hold at most 200 minutes of user CPU, which is what a
machine with two cores gives in CI's 120 minutes. One conversion was
profiled once more with ``rusage all`` (1 ns at trim 32 and tt, the deck of
that CI run, scratch runs of 2026-12-27): 5,359 circuit equations, 19,242
time points and 79,352 Newton iterations, of which device loading took 407
of the 511 s of analysis. Of the extracted pump array's 194 transistors, 44
are dummies with all four terminals on one net, and the other 150 fall into
52 groups of parallel fingers of one model and size on the same four nets.
The bare kit cells have parallel fingers too.

The command benches now simulate a copy of the netlist that sign-off hands
them (``benches/simulation/merge.py``, called from ``bench.files``). Each
group of parallel transistors becomes one instance with m equal to its
count and the mean of its junction areas and perimeters, which enter the
junction currents and charges linearly. Fingers in the other drain and
source order form a group of their own. Transistors with all four terminals
on one net and MIM units with both plates on one net are dropped, and
parallel MIM units and wiring capacitors are joined. The converter's
netlist goes from 823 device lines to 520 and from 5,359 circuit equations
to 4,104. Copies made with m share one mismatch draw, so a header with
``MC_MM_SWITCH=1`` keeps the netlist as it is; no command bench runs
mismatch, and sign-off's own decks are not touched.

Side by side under sign-off's HSPICE-compatible parsing
(``ngbehavior=hsa``), the zero-interval conversion at tt took 184 s of user
CPU on the joined netlist against 250 s, with raw 18 and done at 223.2535
against 223.2534 ns. Vm and Vs of the two runs, saved and compared, part
by up to 8 mV only in the first 10 ns, while each netlist finds its own
transient operating point, and by at most 0.04 mV (0.016 LSB) from 25 ns
to done; the up pulses of the count fall together, and the joined run shows
the one up glitch at power-up (about 4 ns) that the slope window already
avoids. The 1 ns conversion at ff_hot in ngspice's default
mode took 315 s against 420 s (354 s with only the array joined). Its raw
code was 61 on the joined netlist and 61 for the unchanged deck in that
mode, 60 with only the array joined and 60 in the CI run: a conversion
whose last comparison falls near a step's boundary moves by one code with
any change of the matrix, as it does with the time step (section 2.1).

On the joined netlist the trimmed bench's anchors at ff_hot take their
first time step at trim 20, which no operating-point method had found on
the unjoined one (notes 1.31 and 1.35). The tester procedure there found
trim 20 and offset 14, and the code errors at 0.5, 2 and 3.5 ns were 0, 0
and 0 LSB, so the code rows and ``trim_code`` are measured at every corner
and are off the pending list.

``slave_match`` was tried with 200 iterations a sweep point (``itl2``) in
place of 50. In ngspice's default mode a run takes some 6 s either way.
Under sign-off's HSPICE-compatible parsing every sweep point still fell
back to gmin stepping (note 1.39), and a run took 89 s of CPU against 65 s
with the default, so the deck keeps the default.

The model bench asks ``bench.files`` for the netlist a second time while
its conversion already runs. In the CI run of e473be1 below, that second
call rewrote the joined copy at ss_cold while the conversion was reading
it, and the conversion found no ``sky130_fd_sc_hd__buf_2``. The copy is now
replaced whole with ``os.replace``, and only when its text changes
(5b3ea60). ``signoff sim signoff/fusvern.toml model --corner ss_cold`` on
5b3ea60 (2026-12-27, about 12 minutes) then read DNL 0.40 LSB and INL 1.07
LSB by the slope equations (0.40 and 0.91 by code density), noise 0.21 LSB
rms and an agreement of -1 LSB (model 98, transistors 99), every model row
met.

A whole ``.ci/run`` on a clean clone of e473be1 with an empty HOME
(2026-12-27, 8 cores; two scratch conversions ran beside it in its
first minutes, and the model bench's sign-off simulation at ss_cold in its
fault stage) took 6,909 s of wall time and 838 min of
user CPU, against 7,517 s and 905 min for 3ed62ff. ``signoff/pumps.toml``
ended SIGNOFF PASS and ``signoff/fusvern.toml`` SIGNOFF FAIL, only because
the model bench gave no figures at ss_cold (the race above); every other
failing row was on the pending list, and the three planted faults were
caught. The spec stage took 6,231 s and the fault stage 575 s (791 s
before, now with the model bench's block decks eight at a time). The code
rows read -1 to +1 LSB over the three corners, the trims 34, 47 and 20,
``convert_typical`` 0 LSB, ``supply_current`` 0.875 mA, and the model at tt
and ff_hot DNL 0.14 and 0.13 LSB, INL 0.17 and 0.77 LSB and an agreement
of -1 and 0 LSB. The joined netlist's CPU saving is partly spent on the
four conversions that the trimmed bench now makes at ff_hot. The machine's
speed varies by some 20 % between runs (note 1.40), so this CI may or may
not end within 120 minutes elsewhere, and it holds four times the 200
minutes of user CPU of a two-core machine. With every locked row at every
corner, the transistor conversions alone (about 12 a corner for the locked
rows, 6 to 15 minutes of CPU each) need some 450 to 500 minutes (an estimate from this run's run times); meeting 200
would take rows off corners, which is not done.

2 Simulation cost
=================

2.1 Profile of one conversion
-----------------------------

One conversion deck was profiled over its first 200 ns (precharge, arming,
a 2 ns interval and 15 steps) at tt, with ``rusage all`` after the
transient (scratch runs, committed netlists of the first build, six other
ngspice runs on the machine at the same time). The table below gives the
figures of each setting. The step is the mean Vs step over the last 12
steps, against a run at reltol 1e-5 with a 10 ps maximum step.

========================================  ========  ========  ==========  ========  ==========
Setting                                   Accepted  Rejected  Iterations  CPU s     Vs step
========================================  ========  ========  ==========  ========  ==========
reltol 1e-5, 10 ps maximum step           32302     6546      131974      938       2.1662 mV
reltol 1e-4 (conversion decks)            6341      2285      35672       253       +0.42 %
reltol 1e-4, KLU                          6340      2299      35732       181       +0.42 %
reltol 2e-4                               4887      1564      28140       218       +1.27 %
reltol 1e-4, gear order 2                 8809      3521      47296       331       -0.54 %
reltol 1e-4, trtol 10, chgtol 2e-14       4305      1195      24927       157       +1.81 %
reltol 1e-4, chgtol 1e-13                 2772      423       15845       128       +15.8 %
reltol 1e-4, raw and code kept digital    6329      2246      35543       299       not read
========================================  ========  ========  ==========  ========  ==========

The time points are spread evenly over the run, about 280 a 10 ns window
while idle and 355 while stepping, because the pulse generator's ramps and
the clock path switch on every clock edge whether or not steps are enabled.
About six Newton iterations are taken a point, and one iteration costs 5 to
8 ms of device evaluation (about 800 MOSFETs, 450 of them in kit cells),
depending on the load of the machine. Only the reltol of 1e-4 keeps the
step within 0.5 % of the reference, so no tolerance was eased. abstol and
vntol alone change nothing, and bridging raw and code back to analog nodes
costs nothing measurable. KLU took the same steps as the default solver
and was 14 % faster in a side-by-side run of 100 ns (91.5 s against
78.6 s) on the bare kit cells; on the extracted ones it failed to converge
at ss_cold (note 1.36), and only decks on the bare cells use it (note 1.37).

With the drawn array extracted (capacitance only), a zero-interval
conversion at tt took 150 s for 98 ns with the array's schematic and about
300 s for its 133 ns with the extracted array and ``rshunt`` set to
1e12 ohm; the same deck without ``rshunt`` had not finished after 770 s
(scratch runs on a half-loaded machine, 2026-12-22). Every conversion deck
now sets ``rshunt``, which moves Vm by about 1 uV over a conversion, and
the code of that conversion (raw 2) is unchanged. The extracted array
still costs about 1.5 times the schematic's time a simulated microsecond.

At that rate a conversion costs 700 to 1300 CPU seconds a simulated
microsecond under full load, against the 360 measured on an idle machine
for the first build. The whole CI simulates about 47 us of conversions, so
CI cannot come within 30 minutes on 8 cores without fewer time points a
clock edge. A run of this build's CI on a clean clone (2026-12-22, with
the two-stage comparator then in the netlist) took 14 minutes for the
tests, the layout and ``signoff/pumps.toml``, and was stopped 35 minutes
into ``signoff/fusvern.toml`` with twenty conversions sharing the 8 cores;
no whole CI wall time of the final netlists was measured. Conversions end at ``done`` and run side by side (``convert``
now runs its four conversions as parallel runs), and the CI time stays
listed as unmet.

2.2 Fewer simulated microseconds
--------------------------------

With every conversion finishing (note 1.27), the CI simulates fewer
microseconds of conversions than it did, for three reasons, none of which
removes a row or a corner:

- The LSB over temperature is the mean Vs step over a window of steps
  against the Vm slope. The runs that give only an LSB (the 27 C trim and
  the untrimmed LSB) stop after that window (``window_only``), 40 steps
  after the tenth step, in place of converting the whole 4 ns; the trimmed
  4 ns conversion, which gives the overflow margin, still runs to ``done``.
  A run now ends near 390 ns in place of 1050 ns.
- The tester procedure converts each of 1 ns and 3 ns at two widths half an
  LSB apart, not four widths 6.25 ps apart, so its gain step is four
  conversions. The mean of two codes half an LSB apart still resolves the
  design review's case R2 (``test_procedure.py``), and the worst code error
  over the procedure's known-answer grid stays within 1.5 LSB.
- The trimmed bench starts all conversions of a group at once, so its two
  groups, not four waves, set its length.

Per corner this leaves about 5.7 us for the trimmed bench (1.2 us more at
tt for the short line), 1.4 us for the convert bench, and 3.5 us for the
temperature bench at tt, about 26 us in all against 37 us before.

A whole ``.ci/run`` on a clean clone of 93b2881 with an empty HOME took
74 min 26 s of wall time and 528 min of user CPU time on 8 cores
(2026-12-22); the spec stage of ``signoff/fusvern.toml`` took 4402 s of
it, and for its last 40 minutes one more ngspice run of the temperature
bench (niced) shared the machine. In that run the temperature bench
stopped early (note 1.28). A second run on a clean clone of 43323c9, with
that bench whole and nothing else on the machine, ended with
``signoff/pumps.toml`` SIGNOFF PASS and ``signoff/fusvern.toml`` SIGNOFF
OPEN in 67 min 55 s of wall time (4074 s as ``.ci/run`` prints it) and
499 min of user CPU time (2026-12-22): under the 120-minute stop and over
the 30-minute aim, so the CI time stays listed. The trimmed
bench's two groups of conversions at each corner are the longest chain.

The model, agreement and flow benches add about 150 min of user CPU time.
A whole ``.ci/run`` on a clean clone of b2375d9 with an empty HOME took
87 min 47 s of wall time and 649 min of user CPU time on 8 cores
(2026-12-23), with one niced model run of a scratch copy sharing the
machine for about 30 minutes. ``signoff/pumps.toml`` ended SIGNOFF PASS and
``signoff/fusvern.toml`` SIGNOFF FAIL, on the conversion of note 1.31 alone:
every other row that failed is in ``signoff/pending``. The model and
agreement benches start only after the first wave of conversion benches,
and they ran for about 20 and 35 minutes each with the machine full.

A whole ``.ci/run`` on a clean clone of a855746 with an empty HOME and
nothing else on the machine took 92 min 52 s of wall time (2026-12-23;
user CPU time not recorded) and ended with ``signoff/pumps.toml`` SIGNOFF
PASS and ``signoff/fusvern.toml`` SIGNOFF OPEN, every failing row being on
the pending list and the three planted faults of ``signoff/fusvern.toml``
caught. Its fault stage, mostly the model bench at three corners on the
copy with the short clear delay, took 470 s. The run slots of note 1.33
held some conversions of the first wave back by up to 13 minutes, with
the machine fully loaded. The CI time stays listed.

3 Start-up
==========

No block is self-biased. Every bias current is a copy of ``iref`` through
``fusvern_bias``, and the followers, comparator and pulse generator take
their tails from vbn and vbp units, so there is no start-up row. The bias
does take time to settle after power-up: ``iref`` charges the mirror gates
of both pumps, and the slave reference ``ibs`` and the slave's NMOS cascode
bias ``vcns`` come last.

The ``startup`` bench (``make startup``, outside CI; no row reads it)
raises vdd and ``iref`` together from zero in 10 ns, with the controller's
pins held as in reset (``pre`` high, the clock still, trim 32), and saves
the bias block's outputs and the four cascode biases of the pumps for
40 us. A node has settled once it stays within 0.1 mV of its final value,
and the run fails unless each node moves less than 0.1 mV over its last
10 us. ``signoff sim signoff/fusvern.toml startup`` on the extracted kit
cells and array (2026-12-25) gave:

=========  ==========  ==========  ==========
Corner     ``ibs``     ``vcns``    slowest
=========  ==========  ==========  ==========
tt         6.08 us     6.39 us     6.39 us
ss_cold    6.27 us     6.55 us     6.55 us
ff_hot     6.10 us     6.43 us     6.43 us
=========  ==========  ==========  ==========

The waveforms at all three corners show ``ibs`` slewing from vdd down to
its level over about 3 us, the current of ``iref``'s copy charging the
slave mirror's gates, and ``vcns`` rising only once ``ibs`` is near its
level, then both settling without ringing. Every other node is within
0.1 mV by 5.3 us. The datasheet therefore asks for 10 us from power-up to
the first ``arm``. The run holds the clock still; with it running, the
pulse generator draws its ramp currents from vbn and vbp units on every
edge, which this run does not show.

4 Pump array layout
===================

The drawn cell ``fusvern_pump_array`` is written by
``layout/fusvern_pump_array.py`` with gdstk. The script reads each device's
W, L and instance name from the schematic, splits each device into fingers
of equal width and draws the cell flat. ``make layout`` writes the GDS
under ``build/layout`` and the picture ``doc/fusvern_pump_array.png``. The
floorplan was first drawn for the slave of notes 1.20 and 1.21 (263.3 um by
256.7 um), and the same script now draws the first build's array, which the
netlist keeps (note 1.21.1), at 263.3 um by 274.7 um (72,318 um²); with the
steering gate tracks spaced from their neighbours (note 1.27) it is 263.3 um
by 287.5 um (75,687 um²). It is not compacted, and about half of the bounding box is empty beside the narrow
cascode rows and above the capacitor array.

4.1 Floorplan
-------------

The transistors stand in ten rows in one column, the master's five below the
slave's five. Each row is a run of diffusion islands, top-aligned, with its
gate tracks below and its source and drain tracks above. A tap strip runs on
both sides of the diffusion, so every diffusion lies within 15 um of a tap.
The substrate has one ground, vss. Tracks are met2. A net that reaches more
than one row, the capacitor array or a port is given a vertical met3 spine to
the right of the rows, and every port is labelled on its spine (met3 label
and pin). The capacitor array is placed to the right of the spines.

Nets local to one row (``mps1``, ``mns1``, ``sps1``, ``sns1``) get no spine,
so their tracks span their own straps only. In each row the local tracks lie
next to the diffusion, and the tracks of the capacitor nets lie next to the
rail, with ``vs`` and ``vm`` nearest to it.

4.2 Common-centroid patterns
----------------------------

Each letter below is one island of two fingers that share a drain, and d is
a dummy island. The patterns of the matched groups are given in the
following table. Two-row groups are point-symmetric, so the centroid of every
device is at the centre of its group.

=============================================  =====================================
Group                                          Pattern
=============================================  =====================================
Master source (S), reference (R), copy (C)     d S S S S R C S S S S d
                                               d S S S S C R S S S S d
Master sink (S), reference (R)                 d S S S S R S S S S d
Slave up (U), reference (R), copy (C)          d R U C C U R d
                                               d U C R R C U d
Slave down (D), reference (R)                  d R D D R d
=============================================  =====================================

The master steering pairs are two mirrored islands at the end of their
cascode row, so ``mps1`` and ``mns1`` are one track each. In the slave each
cascode is split into two fingers whose drains are the sources of the
steering pair, in one island (vs, steering gate, sps1, cascode, sps0,
cascode, sps1, steering gate, ds). ``sps1`` and ``sns1`` are then two
diffusion strips and one short track.

The capacitor array is 6 by 5 units, with m for Cm (``vm``), d for the
master dummy node (``dm``), s for Cs (``vs``) and e for the slave dummy node
(``ds``)::

    s m s s m s
    e s m m s e
    s s d d s s
    e s m m s e
    s m s s m s

The grid is point-symmetric, so every net's centroid is at the array centre.
The array is surrounded by a ring of 26 dummy units. Bottom plates are met3
strips, one for each unit row, joined by a met3 bar on the right. Each top
plate is contacted by one column of via3 under a met4 strip, which drops into
a met3 track in the channel below its row and ends on a met4 collector for
its net at the left.

4.3 Dummies
-----------

Every transistor row ends in a dummy island on each side that copies its
neighbour. Its gates go to the tap strip and its strips to the rail track.
A dummy MIM unit has its top plate tied to its own bottom-plate strip
through a via3 in the column gap. LVS drops both kinds as shorted devices.

4.4 Layout failures
-------------------

The rows of 20 um fingers first had a tap strip below the diffusion only.
Magic reported p-diffusion farther than 15 um from an n-tap (LU.3) and the
same for n-diffusion (LU.2). A second tap strip now runs above the
diffusion. Its li1 passes under the drain straps, so it is fed from met1 at
both row ends.

The last spine stood 0.15 um from the array's vss bar (met3.2, m3.3cd). The
array was moved 10 um to the right of the spines.

Where a 5 um cascode finger met an 8 um steering finger, the taller strip
ran beside the short finger's gate poly and its npc (poly.4, licon.4). The
part of the strip below the short finger is now set back 0.1 um from that
poly, and its contacts sit on the taller side.

With the first build's slave, a 5/0.15 steering finger stands beside a
taller 20/1 cascode finger. Its poly contact, wider than the 0.15 um gate,
came 0.18 um from the taller strip, and Magic reported licon.14 and
licon.9 with psdm.5a (10 and 14 places). The strip's lower part is now set
back so that a poly contact outside its gate keeps 0.235 um from the
diffusion.

Magic counts met4 over the bottom plate as wiring even where capm lies
between them. With a full met4 sheet on every top plate and the collectors
crossing the bottom-plate strips, ``vm`` carried 163 fF of wiring and ``vs``
273 fF. With one met4 strip on each unit and the vss bar moved to the far
side, the figures are 97 fF and 164 fF.

4.5 Checks
----------

The checks of ``signoff run signoff/pumps.toml`` on the drawn array (a run
of the configuration with the slave match deck as committed) gave the
results below.

=========================================  ==========================================
Check                                      Result
=========================================  ==========================================
DRC, Magic and KLayout                     0 and 0 errors
LVS                                        86 devices and 20 ports match
Wiring capacitance, vm, vs, dm, ds         97.1, 163.7, 93.4, 126.4 fF
Wiring capacitance, sps1, sns1             5.3, 2.0 fF
Wiring capacitance, mps1, mns1             61.5, 27.7 fF
Planted fault (a Cs top plate left open)   caught by LVS
=========================================  ==========================================

5 Attribution of the drift and the zero step
============================================

Before any block was changed, ``pump_charge.sp`` fed fixed-width pulses
through kit buffers into each pump of the first build: a down pulse of
0.4 ns and an up pulse of 0.775 ns into the slave, and charge pulses of
0.3 to 1.0 ns in 25 ps steps into the master. The figures are given in the
table below (runs at tt with the -40, 27 and 85 C transients inside the
deck, and at ss_cold; ff_hot was not run on the first build).

=======================================  =========================  =========================
Figure                                   tt                         ss_cold
=======================================  =========================  =========================
Slave step over I·(T1 - T2)              0.971                      0.990
Slave edge term at -40, 27, 85 C         +0.065, -0.136, -0.165 fC  -0.048, -0.205, -0.228 fC
Slave edge drift, -40 to 85 C            4.9 % of step              3.8 % of step
Master charge off its line               1.04 LSB                   3.60 LSB
Master dead time                         26 ps                      44 ps
=======================================  =========================  =========================

The slave's edge terms move by about 5 % of the step over temperature,
which accounts for a large part of the LSB drift that ``lsb_temp`` printed,
together with T1 - T2 of the pulse generator (+4.6 and -3.9 % from -40 to
85 C, note 1.15). The master's charge leaves its line by more than a code
for the shortest pulses, which accounts for the 3 codes between the 0 ps
and 25 ps conversions (finding V2).

6 Crossings
===========

``crossings/fusvern_crossings.toml`` runs the shortest bench of each block
and the untrimmed-gain conversions at the crossings of the specification's
ranges: ss at 1.62 V and -40 C, ff at 1.62 V and 85 C, ss at 1.62 V and
-40 C with resistors and capacitors low, and ff at 1.98 V and 85 C with
them high. Its rows are the block rows of ``signoff/fusvern.toml`` and the
trim code estimated from the 1 ns to 3 ns span (``convert.trim_estimate``,
3 to 60). The pump array is simulated as extracted, the other blocks as
schematics.

``make crossings`` was run once on the netlists of commit e785f0e
(2026-12-22, 1058 s on 8 cores, ``SIGNOFF FAIL`` on the two rows below).
The table below gives its figures.

==========================  ===========  ==========  ===============  ================
Figure                      ss_low_cold  ff_low_hot  ss_passives_low  ff_passives_high
==========================  ===========  ==========  ===============  ================
Slave match (%)             -0.04        +0.65       -0.04            +0.64
Master follower PM (deg)    94.9         93.1        95.1             92.7
Slave follower PM (deg)     89.1         89.5        88.8             89.6
T1 - T2 error (%)           +11.47       -13.56      +2.77            +10.36
T2 + gap + T1 (ns)          1.439        0.844       1.326            0.854
Gate, 25 ps less 0 ps (ps)  25.36        25.14       25.36            25.34
Master linearity (LSB)      7.32         3.11        7.34             4.58
Raw at 0 ps and 25 ps       8, 9         4, 5        8, 8             2, 5
Raw at 1 ns and 3 ns        48, 122      56, 147     44, 111          43, 115
Untrimmed error (LSB)       -6           +11         -13              -8
Trim estimate               42           17          56               46
==========================  ===========  ==========  ===============  ================

Every block works at every crossing: each conversion ends with ``done``
and no overflow, both followers keep more than 88 degrees, the slave match
stays within 0.7 % and ``pulse_span`` holds (1.44 ns at ss and 1.62 V). The
rows that the crossings miss are the ones that the corners miss already,
and they stay listed in ``signoff/pending``: T1 - T2 (-13.6 % at ff,
1.62 V, 85 C, and +11.5 % at ss, 1.62 V, -40 C, because it follows gate
delays and vdd, finding W1) and the master's linearity (7.3 LSB at ss with
low passives, note 1.19). The zero step reads 3 codes at ff, 1.98 V, with
high passives. These runs were made with the 0.3 ns clear delay, before
note 1.30, and the crossings were not run again after it. The trim estimate lies within 3 to 60 at every crossing (17
to 56), but the 3-sigma step mismatch of 3 x 0.104 (row
``slave_step_mismatch``) is worth about 39 trim codes, which takes every
crossing's code outside that range. The widened trim range of finding W2 is
therefore not met until the step mismatch is.

7 Behavioural model
===================

7.1 Equations and block runs
----------------------------

``fusvern/model.py`` computes the code of an interval from four equations:
the master's ramp dVm/dt = g(k)·N·I(Vm)/Cm(Vm) for the interval plus a lead
time, the slave's step dVs = (Iup(Vs)·T1 − Idn(Vs)·T2 + Qe(Vs))/Cs(Vs), the
trip condition Vs(n) − Vm' ≥ Vtrip with Vm' = Vm + creep(Vm − Vs(0)), and
the code width w = dVs/(dVm'/dt), from which the DNL and INL follow by the
slope equations. Code density runs the same transfer over 200,000 intervals
spread uniformly over 4 ns (one at a random place in each equal slot, seed 1).
The noise is an estimate from ``.noise``: the pump current noise integrated
over each charge window, kT/C of both capacitors and the comparator's input
noise over 1 MHz to 20 GHz.

The ``model`` bench runs these block decks at its corner, on the extracted
pump array with every other block as its schematic. The table below lists
them.

==================================  ==============================================
Block run                           Parameter
==================================  ==============================================
DC sweep, bias and pumps            N·I(Vm), Iup(Vs), Idn(Vs) at trim 32 and 48
AC at 100 MHz, whole core idle      Cm(Vm), Cs(Vs) with every load on vm and vs
Gate, bias and pumps, 0 to 4 ns     Vm after each interval, hence the lead time
Staircase from 0.95 V               step and edge charge Qe at the top
Staircases through the trip point   step, Qe, T1, T2, trip bracket, Vm creep
Comparator DC, 0.75 to 1.26 V       static trip point against common mode
``.noise``                          pump current noise, comparator input noise
==================================  ==============================================

The two staircases through the trip point run the whole core without the
controller, after intervals of 2 ns and 1012.5 ps, and sample the comparator
at each rise of tick, as the controller does (tick follows the clock edge by
about 225 ps at ff_hot). Their brackets of the trip overdrive are
combined, and the half step between their intervals halves the bracket. Within 15 steps of the trip the comparator loads vs and the step
shrinks by about 2 %, and what Vs loses there (0.45 to 0.85 mV) is added to
the trip point.

7.2 Vm creep
------------

While the slave steps, Vm rises too: 0.03 mV a step at 200 mV from balance,
0.065 mV near it (tt, 2 ns staircase, 2026-12-23). It is charge that each
step couples into vm through the comparator's input pair and the array's
wiring, and it costs 4.6 mV (two codes) over a 2 ns conversion at tt. A
first model without it read 97 codes at 2 ns and tt where the transistors
read 98, and a model with a constant coupling of 3 % read 99 at tt and 107
at ff_hot, against 104. The model now integrates the coupling measured
against the overdrive, held at its value 200 mV from balance beyond that.

7.3 Agreement
-------------

The model bench runs one transistor conversion of 2 ns at trim 32 beside
its block decks, and prints the difference as ``agreement_lsb``. Until
then a separate ``agreement`` bench ran the block decks a second time for
it, and the figures below come from that bench. With the model of 7.2 and the staircases of
the first build of the model (after 2 ns and 462.5 ps, the comparator
sampled 0.2 ns after each clock edge), the model read 98, 98 and 106 codes
at tt, ss_cold and ff_hot, and the transistors 98, 99 and 104 (``signoff
sim`` runs on commit 79bd26b, 2026-12-23), so ff_hot missed the limit of
one code by one. The block staircase of 2 ns alone tripped at 105 steps at
ff_hot, one more than the conversion.

The second staircase now runs after 1012.5 ps and the comparator is
sampled at the rise of tick (section 7.1). Tick follows the clock edge by
219 to 227 ps at ff_hot, so the later sample alone changes no trip step
there. What moved the model's code is the trip overdrive that the two
brackets give, 0.43 mV at ff_hot in place of 1.22 mV (the CI run of
b2375d9). The model now reads 98,
98 and 105 codes against 98, 99 and 104, a difference of 0, -1 and +1
(``signoff sim`` runs of the ``agreement`` bench, 2026-12-23, with the
controller of note 1.32, which left the transistor codes unchanged).

7.4 Planted circuit fault for the model
---------------------------------------

The planted fault ``gate_short_clear_delay`` ends the gate's clear delay
chain after its second cell, as the gate was before note 1.30, so the
shortest intervals give the master more charge a picosecond than the
longer ones. It is caught by ``inl_slope``: the model bench on the patched
copy read 5.04, 4.90 and 4.54 LSB at tt, ss_cold and ff_hot against a
limit of 2 LSB (``signoff sim``, 2026-12-23), where the product reads 0.29
LSB at tt and 0.76 LSB at ff_hot. The sign-off judges it at tt alone, on
row ``inl_slope_typical`` (note 1.40). Three earlier attempts, each in a
scratch copy with the model bench at tt, gave no caught fault:

1. Slips in the slave's bias rails in the control leaf (``vcns`` and
   ``vcps`` diodes from 1/20 to 25/2). The slave's steering devices act as
   a second cascode with their gates on fixed rails, so these slips moved
   the DC currents by at most 0.3 % over Vs 0.74 to 1.26 V and left
   ``inl_slope`` at 0.21 LSB. Raising ``vswp`` (its diodes shorter or lvt)
   made the up current fall with Vs in DC, by up to 15 % over the range,
   but in transient the steering kicks starved the up source, the step
   fell to a quarter or reversed at every level, and the bench stopped
   with no figure.
2. The master's steering rail ``vsw`` raised by one of its two diodes
   drawn as lvt (0.51 to 0.88 V). In DC the master current then fell by
   11 % from Vm 0.75 to 1.15 V, but the nfet drivers whose sources sit on
   ``vsw`` lost their overdrive, the steering gate took about 1 ns to turn
   on, an interval of 462.5 ps left Vm almost at its start level, and the
   bench stopped before any figure. Changes to ``vcpm`` moved the slope by
   0.24 % or less, for the reason of attempt 1.
3. The present fault with the second trip staircase after 462.5 ps. That
   staircase then tripped at step 28, before the 31 steps that its step
   and near-trip windows need, and the bench stopped with no figure
   (``signoff sim``, 2026-12-23). The staircase now runs after 1012.5 ps,
   which moved the product's ``inl_slope`` at tt from 0.32 to 0.29 LSB.

A wider load on one side of the comparator's first stage (2/0.5 in place of
1.5/0.5, DC trip point at tt, 2026-12-23) gave an
offset of 3.5 mV that moved by only 0.06 mV from 0.75 to 1.26 V, so the
comparator does not give a model fault either.
