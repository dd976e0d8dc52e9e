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

The table below gives the figures of the whole CI run on a clean clone of
2026-12-21 (`signoff run signoff/fusvern.toml`, schematics with estimated
wire loads, controller in d_cosim). Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `convert_typical`: c3 − c1 − 80 at trim 32 | ±4 LSB | 0 (codes 50 and 130) | | |
| `convert_in_trim_range` | ±16 LSB | 0 | −16 | +9 |
| Code at 2 ns after trim and offset (`code_2ns`) | 80 ± 2 | 80 (trim 33, offset 10) | procedure stops: trim 65 needed | 80 (trim 15, offset 15) |
| Code errors at 0.5, 2, 3.5 ns | ±2 LSB | 0, 0, 0 | not measured | −1, 0, 0 |
| `slave_match` (0.75 to 1.15 V) | ±2 % | +0.041 % | −0.034 % | +0.094 % |
| `master_follower_pm`, `slave_follower_pm` | ≥ 60° | 92.8°, 90.0° | 94.4°, 90.3° | 92.4°, 90.0° |
| `supply_current` while converting | ≤ 0.9 mA | 0.640 mA (0.508 analog, 0.131 controller) | | |
| `comparator_decision` (project row) | ≤ 3.5 ns | 4.06 ns | 4.38 ns | 4.03 ns |
| `pulse_span` T2 + gap + T1 (project row) | ≤ 1.5 ns | 0.949 ns | 1.571 ns | 0.696 ns |
| `pulse_first_step` (project row) | ±2.5 ps | −0.40 ps | −0.42 ps | −0.42 ps |
| `gate_zero_interval` (project row) | 20 to 30 ps | 25.1 ps | 25.4 ps | 25.3 ps |
| `gate_test_phase` (project row) | ±12.5 ps | 5.5 ps | 9.6 ps | 4.6 ps |
| `convert_zero_step`: codes of 25 ps less 0 ps (project row) | 0 to 2 | 3 | 1 | 4 |
| `logic_bench`, `logic_reset` | 0 | 0, 0 | | |

The supply figure is the average over one 2 ns conversion (raw 89 at trim
32): the analog blocks, gate and output buffers, plus the controller's
synthesised netlist at transistor level driven by the same sequence. The
run's spec check took 4474 s.

The untrimmed LSB at tt is 25.1 ps, from the Vs step (2.204 mV) and the Vm
slope (87.8 mV/ns) of one 3 ns conversion at trim 32, run by hand with the
committed netlists. The model rows, the flow rows and the drawn pumps are
not built yet.

## 2 Blocks

Each block is one hand-written SPICE subcircuit under `spice/`, sized from the
gm/ID and delay tables that `make sizing` writes (`sizing/`). The plot
`doc/sizing_tables.png` is generated from those tables by
`sizing/plot_tables.py`.

| Block | File | Function |
|---|---|---|
| `fusvern_bias` | `spice/fusvern_bias.spice` | iref mirror, 6-bit trim DAC of N·I (code 32 = 100 uA, 0.79 % a code), vbn and vbp |
| `fusvern_master_pump` | `spice/fusvern_master_pump.spice` | cascoded N·I source steered between vm and a follower-held dummy, Cm as 8 unit MIM capacitors |
| `fusvern_slave_pump` | `spice/fusvern_slave_pump.spice` | cascoded up source and down sink of I, own follower, Cs as 16 unit MIM capacitors |
| `fusvern_pumps` | `spice/fusvern_pumps.spice` | both pumps as one leaf for the common-centroid layout |
| `fusvern_comparator` | `spice/fusvern_comparator.spice` | two-stage continuous-time comparator with an nfet_01v8_lvt input pair |
| `fusvern_pulse_gen` | `spice/fusvern_pulse_gen.spice` | one trigger per clock edge, T2 and T1 windows from current-starved cells, retimed enable |
| `fusvern_gate` | `spice/fusvern_gate.spice` | one-shot charge latch of kit cells, normal and test mode |
| `fusvern_ctrl` | `rtl/fusvern_ctrl.sv` | precharge, arming, synchronised end of interval, glitch-filtered count, overflow, timeout, raw − offset |

`spice/fusvern_core.spice` connects the analog blocks and the gate with kit
buffers. In transistor testbenches the controller runs in Icarus through
ngspice's d_cosim (`benches/include/ctrl_cosim.spice`).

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

1. At trim 32, convert 1 ns and 3 ns high phases, each at four widths 6.25 ps
   apart. m1 and m3 are the mean codes.
2. Set trim k = 32 + round((80/(m3 − m1) − 1)/0.00794).
3. Convert 1 ns and 3 ns once as a high phase and once as a low phase. The
   offset code is round(mean of the four) − 80.

The part then converts in normal mode with that trim and offset.

## 5 Use

The tools that the project needs are ngspice 45, Icarus Verilog, Yosys,
GNU make, Python 3.11 with numpy and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line
of SIGNOFF PASS from `signoff` is signed off.

One 2 ns conversion at the typical corner, printing the code:

```
make convert
```

The tests and the whole sign-off (`.ci/run` calls this):

```
make check
```

Open items are listed in `signoff/pending`, which CI prints. The design review
record is `doc/design_review.rst`, and design failures met while building are
in `doc/design_notes.rst`.
