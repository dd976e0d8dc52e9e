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
`signoff run`), and they are not edited by hand.

<!-- results begin: written by doc/results.py from build/signoff/*/spec/table.md -->

No whole sign-off run of the present netlists finished before this revision
was committed, so no table is written here yet. `.ci/run` prints every
row's figure at every corner, and `make results` writes the tables from
that run. The last figures that were measured, bench by bench, are quoted
with their runs in `doc/design_notes.rst`.

<!-- results end -->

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
| `fusvern_ctrl` | `rtl/fusvern_ctrl.sv` | precharge, arming, synchronised end of interval, glitch-filtered count, overflow, timeout, raw − offset |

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
| `arm` | in | 1 | starts precharge, then waits for the interval |
| `start`, `stop` | in | 1 each | interval edges; `start` is the tester clock in test mode |
| `test_mode`, `test_low` | in | 1 each | the interval is the high or the low phase of `start` |
| `trim[5:0]` | in | 6 | N·I trim, 32 nominal |
| `offset[7:0]` | in | 8, two's complement | stored offset code |
| `raw[7:0]`, `code[8:0]` | out | 8, 9 signed | step count, and raw − offset (saturating) |
| `ready`, `done`, `overflow`, `timeout` | out | 1 each | status |

## 4 Tester procedure

The procedure (`fusvern/procedure.py`) runs in test mode, where the interval is
one phase of the tester clock on `start`.

1. At trim 32, convert 1 ns and 3 ns high phases, each at two widths 12.5 ps
   (half an LSB) apart. m1 and m3 are the mean codes.
2. Set trim k = 32 + round((80/(m3 − m1) − 1)/0.00794).
3. Convert 1 ns and 3 ns once as a high phase and once as a low phase. The
   offset code is round(mean of the four) − 80.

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

`make crossings` runs the shortest bench of each block at the crossings of
the specification's ranges (`crossings/fusvern_crossings.toml`), and
`make results` rewrites section 1 from the last sign-off run.

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit per block, and the two joining levels |
| `rtl/` | the controller and its d_cosim shell |
| `layout/` | the gdstk script of the pump array |
| `benches/` | ngspice decks and command benches that sign-off runs |
| `fusvern/` | tester procedure, conversion decks, waveform and gate-level helpers |
| `signoff/` | configurations, the project's copy of the locked limits, the pending list |
| `crossings/` | the configuration of the crossings, outside CI |
| `sizing/` | gm/ID and delay table scripts and their plot |
| `tests/` | unit tests, the controller's Icarus testbench, test cases and planted faults |
| `doc/` | design notes, design review record, results script, plots |

Open items are listed in `signoff/pending`. The design review record is
`doc/design_review.rst`, and design failures met while building are in
`doc/design_notes.rst`.
