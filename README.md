# fusvern

fusvern is a fine time-interval converter for a SKY130 microcontroller. It
converts the time between the rising edges of `start` and `stop` (0 to 4 ns)
into a code with a 25 ps LSB by vernier charging, and it has a tester mode
with a one-step trim procedure. It sits beside a 10 ns capture timer and
resolves the fraction of one timer period.

During the interval a master pump charges Cm = 1 pF with N·I = 100 uA from
the precharge level `vpre`. Afterwards, on every edge of the 100 MHz `clk`,
the pulse generator gives a slave pump of I = 12.5 uA on Cs = 2 pF one down
pulse of width T2 and then one up pulse of width T1. Each step raises Vs by
I·(T1 − T2)/Cs = 2.5 mV. The controller counts the steps until the comparator
finds Vs at Vm, so LSB = (T1 − T2)·Cm/(N·Cs) = 25 ps.

```
 start ─┐  interval gate   charge  master pump   vm ──────────┐
 stop  ─┼─► (one-shot,  ──────────► N·I, steered ─┬─ Cm 1 pF   ├─► comparator ─ cmp ─┐
 test  ─┘    polarity)              + follower    │           │                      ▼
                                                  │     vs ───┘            controller (RTL)
 clk ───► edge-to-pulse ── dn, up ─► slave pump ──┴─ Cs 2 pF      tick,   pre, ready, pulse_en
          generator (T2, T1) ──────────────────────────────────► stepping raw[7:0], code[8:0]
 iref ──► bias mirror + 6-bit trim DAC ──► bias currents to every block    done, overflow
 vpre ──► precharge switches in both pumps
```

## 1 Results

Every figure below comes from transistor-level simulation in ngspice. The
matched core of both pumps (`fusvern_pump_array`) is simulated as the netlist
that Magic extracts from its drawn layout (capacitance only); every other
block is simulated as its schematic with estimated wire loads, and the
controller runs in Icarus through d_cosim. The Status column of each table
says which of the two a row was judged on. A row that is not met stands in
`signoff/pending` with its reason and best figure, and CI prints that list.
The tables are written by `doc/results.py` from the `spec/table.md` files
that sign-off leaves under `build/signoff/` (`make results` after a whole
`signoff run`), and they are not edited by hand. The datasheet,
`doc/datasheet.rst`, describes the converter for its users, and its tables
and plots are written by `make datasheet` from the same run.

The `supply` and `trip_point` benches simulate every kit cell as Magic
extracts it from the kit's layout, with its junction areas and wiring.
The `convert`, `trimmed`, `lsb_temp` and `model` benches take the kit's
bare cell netlists: with the extracted cells in every converter bench the
sign-off would not end within CI's time (design notes 1.37, pending row
`extracted_kit_cells`). Every command bench simulates its netlist with
parallel kit devices joined into one instance each (design notes 1.41).

<!-- results begin: written by doc/results.py from build/signoff/*/spec/table.md -->

The rows of `signoff/fusvern.toml`, the converter (kind models, extracted pump array), as the run left them in `build/signoff/fusvern/spec/table.md` (sources at commit e473be1):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Codes at 3 ns less codes at 1 ns, less 80, trim 32, typical corner | at least -4, at most 4 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Codes at 3 ns less codes at 1 ns, less 80, trim 32, every corner | at least -16, at most 16 | 9 | LSB | ff_hot | -8 | 9 | met on the schematic |
| Code error at 0.5 ns after trim and offset subtraction | at least -2, at most 2 | -1 | LSB | tt | -1 | 1 | met on the schematic |
| Code error at 2 ns after trim and offset subtraction | at least -2, at most 2 | -1 | LSB | tt | -1 | 0 | met on the schematic |
| Code error at 3.5 ns after trim and offset subtraction | at least -2, at most 2 | -1 | LSB | ss_cold | -1 | 0 | met on the schematic |
| LSB error from 25 ps with the trim found at 27 C | at least -8, at most 8 | -3.7101 | % | tt temp=85 | -3.7101 | 0.34732 | met on the schematic |
| LSB error from 25 ps at mid trim, printed only | no limit | 3.3836 | % | tt temp=-40 | -0.8556 | 3.3836 | measured on the schematic (stretch) |
| Slave up against down current, worst from 0.75 to 1.15 V | at least -2, at most 2 | 0.64207 | % | ff_hot | -0.037906 | 0.64207 | met on the schematic |
| Slave up against down current over mismatch, mean and 3 sigma | at least -3, at most 3 | 1.3403 | % | tt, 3sigma of 30 samples | -0.96107 | 1.3403 | met on the schematic |
| Phase margin of the master pump's follower | at least 60 | 92.781 | deg | ff_hot | 92.781 | 94.769 | met on the schematic |
| Phase margin of the slave pump's follower | at least 60 | 89.117 | deg | ff_hot | 89.117 | 89.331 | met on the schematic |
| Average supply current while converting | at most 0.9 | 0.87544 | mA | tt | 0.87544 | 0.87544 | met on the schematic |
| Largest DNL over 4 ns after trim, by code density | at most 0.5 |  | LSB |  |  |  | not measured |
| Largest INL over 4 ns after trim, by code density | at most 2 |  | LSB |  |  |  | not measured |
| Largest DNL over 4 ns after trim, by the slope equations | at most 0.5 |  | LSB |  |  |  | not measured |
| Largest INL over 4 ns after trim, by the slope equations | at most 2 |  | LSB |  |  |  | not measured |
| Largest INL by code density, stretch goal | at most 1 |  | LSB |  |  |  | not measured (stretch) |
| Single-shot noise, estimated from .noise | at most 0.3 |  | LSB |  |  |  | not measured (stretch) |
| Model code less transistor code at 2 ns | at least -1, at most 1 |  | LSB |  |  |  | not measured |
| Failures of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the controller | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Codes of a 25 ps interval less those of a zero interval | at least 0, at most 2 | 2 | LSB | ff_hot | 1 | 2 | met on the schematic |
| Code of a 1 ns interval opened 10 or 300 ns after ready, less that of one opened 28 ns after it | at least -2, at most 2 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| Supply current of the analog core, gate and core buffers while converting, printed only | no limit | 732.41 | uA | tt | 732.41 | 732.41 | measured on the schematic (stretch) |
| Supply current of the controller at gate level while converting, printed only | no limit | 143.03 | uA | tt | 143.03 | 143.03 | measured on the schematic (stretch) |
| Comparator trip overdrive on the real staircase at the clock edge, as the model takes it, printed only | no limit |  | mV |  |  |  | not measured (stretch) |
| Code of the tester procedure's first 3 ns high phase at mid trim with an 11 ns tester clock running until done, less that with start held after the phase; printed only, as the procedure forbids edges during the count | no limit | 0 | LSB | tt | 0 | 0 | measured on the schematic (stretch) |
| T1 - T2 of the first enabled step less that of a later step | at least -2.5, at most 2.5 | -0.546 | ps | ff_hot | -0.546 | -0.5 | met on the schematic |
| T2 + gap + T1, from the clock edge's down pulse to the end of the up pulse | at most 1.5 | 1.5633 | ns | ss_cold | 0.69207 | 1.5633 | missed on the schematic |
| Trip point on the real staircase at the clock edge, spread over Vm 0.75 to 1.26 V and -40 to 85 C | at most 0.5 | 1.0047 | mV | tt | 0 | 1.0047 | missed on the schematic |
| Charge pulse of a 25 ps interval less that of a zero interval | at least 20, at most 30 | 24.422 | ps | ss_cold | 24.422 | 25.209 | met on the schematic |
| Test-mode charge width less the tester phase, worst over ready phases | at least -12.5, at most 12.5 | 11.82 | ps | ss_cold | 5.411 | 11.82 | met on the schematic |
| Charge pulses after one arming with a free-running tester clock | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Trip-point levels and temperatures whose staircase could not be placed across the trip | at most 0 | 5 |  | ss_cold | 1 | 5 | missed on the schematic |
| Codes of 0.25 to 1.25 ns after trim, largest distance from their line | at most 0.5 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Trim code that the tester procedure finds | at least 3, at most 60 | 47 |  | ss_cold | 20 | 47 | met on the schematic |
| T1 - T2 against its 375 ps nominal | at least -5, at most 5 | 22.683 | % | ss_cold | -11.145 | 22.683 | missed on the schematic |
| T1 - T2 against its 375 ps nominal from -40 to 85 C | at least -4, at most 4 | 5.1707 | % | tt temp=-40 | -2.6059 | 5.1707 | missed on the schematic |
| Master charge against charge-pulse width, 0.3 to 1.0 ns, largest distance from its line | at most 0.1 | 7.515 | LSB | ss_cold | 4.5245 | 7.515 | missed on the schematic |
| Slave step edge term from -40 to 85 C, in percent of the step | at most 1 | 7.9985 | % | ff_hot | 3.7626 | 7.9985 | missed on the schematic |
| Capacitance of the up steering pair's source node | at most 15 | 55.922 | fF | ss_cold | 36.2 | 55.922 | missed on the schematic |
| Capacitance of the down steering pair's source node | at most 15 | 119.91 | fF | ff_hot | 26.984 | 119.91 | missed on the schematic |
| Slave step charge from the pulse generator over mismatch, sigma over mean | at most 0.04 | 0.10008 |  | tt, sigma/mean of 30 samples | 0.10008 | 0.10008 | missed on the schematic |
| Steps made less steps counted, enable swept across the retiming edge | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| First-step moves in the enable sweep, which show that it crosses the retiming edge | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Comparator static offset over mismatch, 3 sigma about the mean | at least -15, at most 15 | -10.774 | mV | tt, 3sigma of 30 samples | -10.774 | 8.8347 | met on the schematic |
| Steps left before overflow in a 4 ns conversion at -40 C with the 27 C trim | at least 6 | 58 | steps | tt temp=-40 | 58 | 58 | met on the schematic |
| Setup slack at ss -40 C 1.60 V, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at ss -40 C 1.60 V, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Largest INL over 4 ns after trim, by the slope equations, at the typical corner: row inl_slope at tt | at most 2 | 0.17382 | LSB | tt | 0.17382 | 0.17382 | met on the schematic |

The rows of `signoff/pumps.toml`, the drawn pump array alone (kind analog), as the run left them in `build/signoff/pumps/spec/table.md` (sources at commit e473be1):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slave up against down current on the extracted array, worst from 0.75 to 1.15 V | at least -2, at most 2 | 0.64207 | % | ff_hot | -0.037906 | 0.64207 | met |

<!-- results end -->

In that run the tester procedure found trim 34 and offset 20 at tt, trim 47
and offset 30 at ss_cold, and trim 20 and offset 14 at ff_hot. The code
errors at 0.5, 2 and 3.5 ns were -1, -1 and 0 LSB at tt, +1, 0 and -1 LSB
at ss_cold, and 0, 0 and 0 LSB at ff_hot (the bench's log in that run).
The model bench stopped at ss_cold before its figures, because its
conversion read the joined netlist while the bench was writing it again
(design notes 1.41), so the model rows are shown as not measured. At tt
and ff_hot it read DNL 0.14 and 0.13 LSB and INL 0.17 and 0.77 LSB by the
slope equations, and an agreement of -1 and 0 LSB at 2 ns. A sign-off
simulation of the model bench alone at ss_cold on the mended netlist code
(5b3ea60) read DNL 0.40 LSB, INL 1.07 LSB and an agreement of -1 LSB. The flow bench
did not finish within its time-out, so the flow rows have no value.

The temperature bench of that run read an LSB of 25.74 ps at 27 C and mid
trim, trim 36, and after that trim +0.35 % at -40 C and -3.71 % at 85 C
(untrimmed +3.38 % and -0.86 %). The 4 ns conversion at -40 C read raw
182, 58 steps under the overflow limit. The table of electrical
characteristics in the datasheet (`doc/datasheet.rst`) comes from the CI
run that it names, an earlier one.

The CI time, the simulation cost of one conversion and the attempts on the
rows that are still open are recorded in `doc/design_notes.rst`.

## 2 Blocks

Each block is one hand-written SPICE subcircuit under `spice/`, sized from the
gm/ID and delay tables that `make sizing` writes. `make sizing-plot` draws
`doc/sizing_tables.png` from those tables.

| Block | File | Function |
|---|---|---|
| `fusvern_bias` | `spice/fusvern_bias.spice` | iref mirror, 6-bit trim DAC of N·I (code 32 = 100 uA, 0.79 % a code), vbn and vbp |
| `fusvern_pump_array` | `spice/fusvern_pump_array.spice` | drawn: the matched units of both pumps (master sources and sinks, slave up and down, their references, cascodes and steering pairs) and the Cm, Cs and dummy-node MIM units, in common centroid |
| `fusvern_pump_control` | `spice/fusvern_pump_control.spice` | schematic: cascode and steering bias rails, steering drivers, precharge switches and both OTA followers that hold the dummy nodes |
| `fusvern_comparator` | `spice/fusvern_comparator.spice` | four-stage continuous-time comparator (the specification names two stages; see the design notes, 1.25): nfet_01v8_lvt input pair with level-shifted PMOS loads, two split-load gain stages, a tailed PMOS output pair clamped under an lvt detector |
| `fusvern_pulse_gen` | `spice/fusvern_pulse_gen.spice` | one trigger per clock edge, T2 and T1 windows from current-starved ramp cells, retimed enable (`stepping`) |
| `fusvern_gate` | `spice/fusvern_gate.spice` | one-shot charge latch of kit cells, normal and test mode |
| `fusvern_ctrl` | `rtl/fusvern_ctrl.sv` | precharge, arming, synchronised end of interval and comparator, glitch-filtered count, overflow, timeout, raw − offset one tick after the count stops |

`spice/fusvern_pumps.spice` joins the array to its control leaf, and
`spice/fusvern_core.spice` connects the analog blocks and the gate with kit
buffers. Neither is a listed cell, so every deck includes them. In
transistor testbenches the controller runs in Icarus through ngspice's
d_cosim (`benches/include/ctrl_cosim.spice`).

The array is drawn by `layout/fusvern_pump_array.py` (gdstk), which takes
every device size from the array's schematic. The layout is shown in
`doc/fusvern_pump_array.png`.

## 3 Ports

The ports of the converter are listed below.

| Port | Dir | Range | Function |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V | one supply |
| `iref` | in | 12.5 uA, sunk | reference current |
| `vpre` | in | 0.75 V | precharge level |
| `clk` | in | 100 MHz | step clock |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `arm` | in | 1 | starts a conversion: 40 ns more of precharge, then waits for the interval. After vdd and iref are applied, the first arm must wait 10 us, the time that the bias takes to settle, or the code is wrong |
| `start`, `stop` | in | 1 each | interval edges; `start` is the tester clock in test mode |
| `test_mode`, `test_low` | in | 1 each | the interval is the high or the low phase of `start` |
| `trim[5:0]` | in | 6 | N·I trim, 32 nominal |
| `offset[7:0]` | in | 8, two's complement | stored offset code |
| `raw[7:0]`, `code[8:0]` | out | 8, 9 signed | step count, and raw − offset (saturating) |
| `ready`, `done`, `overflow`, `timeout` | out | 1 each | status |

## 4 Tester procedure

The procedure (`fusvern/procedure.py`) runs in test mode, where the interval is
one phase of the tester clock on `start`. In test mode, `start` must not change
from the end of the converted phase until `done`. Edges during the count move
the code: with an 11 ns tester clock running on, the 3 ns phase at trim 32 read
one code more at ss_cold and none at tt and ff_hot (CI run of 2e85bf9; the
sign-off now converts that twin at tt only, where it reads none), and the trim
comes out wrong.

1. At trim 32, convert 1 ns and 3 ns high phases, each at two widths 12.5 ps
   (half an LSB) apart. m1 and m3 are the mean codes.
2. Set trim k = 32 + round((80/(m3 − m1) − 1)/0.00794).
3. At trim k, convert 1 ns as a high phase and 3 ns as a low phase. The
   offset code is round((c1 + c3)/2) − 80, which anchors it at 2 ns and
   cancels the pin's rise against fall skew.

The part then converts in normal mode with that trim and offset.

## 5 Use

The tools that the project needs are ngspice 45, Icarus Verilog, Yosys,
Magic, Netgen, KLayout, GNU make, Python 3.11 with numpy, pytest,
matplotlib and gdstk, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a last line of SIGNOFF PASS from `signoff`
is signed off.

One 2 ns conversion at the typical corner, printing the code (about ten
minutes of one core):

```
make convert
```

`make convert` simulates every block as its schematic, the pump array
included, and the kit cells as `signoff extract` writes them from the
kit's layouts. The drawn array's wiring slows the slave's steering gates
and changes the LSB, so its codes differ from those of the extracted
array, which is the netlist that sign-off judges. Run `signoff sim`
(below) for the extracted array.

Any bench at one corner, printing every figure and the rows that it feeds
(`--samples 0` leaves out the mismatch samples, `--at temp=-40,85` adds
temperatures):

```
make rtl layout
signoff sim signoff/fusvern.toml slave_match --corner ss_cold
```

The tests and the whole sign-off of both configurations (`.ci/run` calls
this):

```
make check
```

The ngspice runs that the benches start share a fixed number of slots
across the machine: one a core, and no more than three quarters of the
memory hold (a run holds about 0.75 GB). A free slot goes to the waiting
run of the lowest `FUSVERN_RUN_PRIORITY` (5 unless a bench's command in
`signoff/fusvern.toml` sets it), then of the bench that started first.
`FUSVERN_SPICE_SLOTS` sets another number of slots.

The behavioural view `verilog/fusvern.v` models the whole converter at the
ports of section 3 for top-level digital simulation, with `vdd` and `vss`
under `USE_POWER_PINS`. It follows the controller's sequence clock edge for
clock edge. Its raw code counts steps of LSB_PS/(1 + (trim − 32)·0.00794)
until they cover the interval plus LEAD_NS, and its code is raw − offset,
saturated as in the RTL. LSB_PS (26.32 ps) and LEAD_NS (0.830 ns) default to
the least-squares line through five transistor conversions at tt and trim 32
with every kit cell as extracted (raw 32, 33, 70, 108 and 146 at 0 ps, 25 ps,
1, 2 and 3 ns; the CI run of d00cb27 and a `signoff sim` of the supply
bench, 2026-12-25). `make logic` checks the view against the RTL controller
and against those five conversions, which it reads exactly.

The behavioural model (`fusvern/model.py`) takes its parameters from block
runs that the `model` bench makes at each corner: the pump currents and the
capacitance of vm and vs against voltage, the master's charge after
intervals from 0 to 4 ns (gate, bias and pumps), the slave's staircase with
the pulse generator through the comparator's trip point, the comparator's
static trip point against common mode, the trim DAC's step, and `.noise`
of the pumps and the comparator. It gives DNL and INL over 4 ns after the
tester's trim by the slope equations and by code density, and a single-shot
noise estimate from `.noise`. The same bench compares the model's code at
2 ns and trim 32 with one transistor conversion at the same corner. Its
equations and what each block run contributes are in the design notes,
section 7.

`make flow` takes the controller through the stock OpenROAD flow for
sky130hd (`flow/run_flow.py`) with the slow and fast corners and a 5 %
derate. The routed design is then timed at the slow, fast and cold slow
(ss, -40 C, 1.60 V) Liberty, and the script prints the route violations and
the setup and hold slack at all three. Sign-off runs it as the `flow`
bench. The figures of the last run are in the design notes (note 1.32).

`make crossings` runs the shortest bench of each block at the crossings of
the specification's ranges (`crossings/fusvern_crossings.toml`), and
`make results` rewrites section 1 from the last sign-off run. Outside CI,
`make extracted` runs the `convert` bench at every corner and the tester
procedure at ss_cold with every kit cell as extracted
(`signoff/fusvern_extracted.toml`), and `make datasheet` then adds their
figures to the datasheet; `make startup` runs the bias after power-up at
the three corners (design notes, section 3).

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the two joining levels |
| `rtl/` | the controller and its d_cosim shell |
| `layout/` | the gdstk script of the pump array |
| `fusvern/` | what a user of the IP imports: the tester procedure and the model |
| `benches/` | ngspice decks and command benches that sign-off runs |
| `benches/simulation/` | ngspice runs, conversion decks, waveform and gate-level helpers of the benches |
| `signoff/` | configurations, the project's copy of the locked limits, the pending list |
| `crossings/` | the configuration of the crossings, outside CI |
| `sizing/` | gm/ID and delay table scripts and their plot |
| `verilog/` | behavioural view of the converter for top-level simulation |
| `tests/` | unit tests, Icarus testbenches of the controller and the behavioural view, test cases and planted faults |
| `doc/` | datasheet (`doc/datasheet.rst`) and its generator, design notes, design review record, results script, plots |

Open items are listed in `signoff/pending`. The design review record is
`doc/design_review.rst`, and design failures met while building are in
`doc/design_notes.rst`.
