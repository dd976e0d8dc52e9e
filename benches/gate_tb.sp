fusvern_gate testbench: charge width in normal and test mode
* ============================================================================
* gate_tb.sp  interval gate widths, phase sweep and clears
* ============================================================================

.param vdd=1.8
.csparam vdd={vdd}
* Widths are compared to a picosecond, which needs the tighter tolerance.
.options reltol=1e-5

.include ../spice/fusvern_gate.spice

* ----------------------------------------------------------------------------
* Supply and bench sources
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* Sources are altered for every run in the control section.
Vstart_src   start_src   0 pulse(0 {vdd} 8n 100p 100p 4n 10n)
Vstop_src    stop_src    0 pulse(0 {vdd} 9n 100p 100p 4n 10n)
Vready_src   ready_src   0 pulse(0 {vdd} 4n 100p 100p 100n 200n)
Vpre_src     pre_src     0 pulse({vdd} 0 2n 100p 100p 100n 200n)
Vrst_src     rst_src     0 pulse({vdd} {vdd} 100n 100p 100p 10n 200n)
Vtimeout_src timeout_src 0 pulse(0 0 100n 100p 100p 10n 200n)
Vmode_src    mode_src    0 pulse(0 0 100n 100p 100p 10n 200n)
Vlow_src     low_src     0 pulse(0 0 100n 100p 100p 10n 200n)

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

Xstart_buf   start_src   0 0 vdd vdd start     sky130_fd_sc_hd__buf_2
Xstop_buf    stop_src    0 0 vdd vdd stop      sky130_fd_sc_hd__buf_2
Xready_buf   ready_src   0 0 vdd vdd ready     sky130_fd_sc_hd__buf_2
Xpre_buf     pre_src     0 0 vdd vdd pre       sky130_fd_sc_hd__buf_2
Xrst_buf     rst_src     0 0 vdd vdd rst_n     sky130_fd_sc_hd__buf_2
Xtimeout_buf timeout_src 0 0 vdd vdd timeout   sky130_fd_sc_hd__buf_2
Xmode_buf    mode_src    0 0 vdd vdd test_mode sky130_fd_sc_hd__buf_2
Xlow_buf     low_src     0 0 vdd vdd test_low  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Gate and its core loads
* ----------------------------------------------------------------------------

Xgate vdd 0 start stop ready test_mode test_low pre rst_n timeout charge ended fusvern_gate

* Kit buffer to the master pump and to the controller, plus routing
Xcharge_load charge 0 0 vdd vdd charge_buffered sky130_fd_sc_hd__buf_2
Xended_load  ended  0 0 vdd vdd ended_buffered  sky130_fd_sc_hd__buf_2
Ccharge_wire charge 0 10f
Cended_wire  ended  0 10f

.control
set num_threads=1
let half = vdd/2
let pulse_high = vdd
save start stop rst_n timeout charge ended

* ----------------------------------------------------------------------------
* Normal mode: start at 8 ns, stop one interval later, both repeated
* 10 ns later to show that later edges are ignored
* ----------------------------------------------------------------------------

set pulses_min = 1
set pulses_max = 1
set ended_held = 1

foreach case 0 1 2 3
  let interval = 0
  if $case eq 1
    let interval = 25e-12
  end
  if $case eq 2
    let interval = 1e-9
  end
  if $case eq 3
    let interval = 3e-9
  end
  let stop_at = 8e-9 + interval
  alter @vstart_src[pulse] = [ 0 $&pulse_high 8e-9 1e-10 1e-10 4e-9 1e-8 ]
  alter @vstop_src[pulse] = [ 0 $&pulse_high $&stop_at 1e-10 1e-10 4e-9 1e-8 ]
  tran 50p 24n
  meas tran width trig v(charge) val=$&half rise=1 targ v(charge) val=$&half fall=1
  meas tran pins trig v(start) val=$&half rise=1 targ v(stop) val=$&half rise=1
  meas tran ended_final find v(ended) at=23.9n
  let above = v(charge) gt half
  let last = length(above) - 1
  let before = last - 1
  let rising = above[1,$&last] - above[0,$&before]
  let pulses = floor(mean(rising gt 0.5) * length(rising) + 0.5)
  if pulses lt $pulses_min
    set pulses_min = "$&pulses"
  end
  if pulses gt $pulses_max
    set pulses_max = "$&pulses"
  end
  if ended_final lt half
    set ended_held = 0
  end
  set width_$case = "$&width"
  let offset = width - pins
  set offset_$case = "$&offset"
end

set gate_offset = $offset_3

* Stop before start: the interval ends with no charge
alter @vstop_src[pulse] = [ 0 $&pulse_high 8e-9 1e-10 1e-10 4e-9 2e-7 ]
alter @vstart_src[pulse] = [ 0 $&pulse_high 12e-9 1e-10 1e-10 4e-9 2e-7 ]
tran 50p 24n
meas tran ended_early find v(ended) at=23.9n
let above = v(charge) gt half
let last = length(above) - 1
let before = last - 1
let rising = above[1,$&last] - above[0,$&before]
let early_stop_pulses = floor(mean(rising gt 0.5) * length(rising) + 0.5)
set early_stop_pulses = "$&early_stop_pulses"
if ended_early lt half
  set ended_held = 0
end

* ----------------------------------------------------------------------------
* Test mode: 3 ns phase of a free-running 8 ns tester clock, ready at ten
* phases against it (1.5 and 6.5 ns fall on the synchroniser clock at tt)
* ----------------------------------------------------------------------------

alter @vmode_src[pulse] = [ $&pulse_high $&pulse_high 1e-7 1e-10 1e-10 1e-8 2e-7 ]
alter @vstop_src[pulse] = [ 0 0 1e-7 1e-10 1e-10 1e-8 2e-7 ]

set worst_deviation = 0
set worst_spread = 0

foreach polarity 0 1
  if $polarity eq 0
    alter @vlow_src[pulse] = [ 0 0 1e-7 1e-10 1e-10 1e-8 2e-7 ]
    alter @vstart_src[pulse] = [ 0 $&pulse_high 1e-9 1e-10 1e-10 2.9e-9 8e-9 ]
  else
    alter @vlow_src[pulse] = [ $&pulse_high $&pulse_high 1e-7 1e-10 1e-10 1e-8 2e-7 ]
    alter @vstart_src[pulse] = [ $&pulse_high 0 1e-9 1e-10 1e-10 2.9e-9 8e-9 ]
  end
  set deviation_sum = 0
  set width_sum = 0
  set width_min = 1
  set width_max = 0
  foreach phase 0 1 1.5 2 3 4 5 6 6.5 7
    let ready_at = 3e-9 + $phase * 1e-9
    let run_end = ready_at + 26e-9
    alter @vready_src[pulse] = [ 0 $&pulse_high $&ready_at 1e-10 1e-10 1e-7 2e-7 ]
    tran 50p $&run_end
    meas tran width trig v(charge) val=$&half rise=1 targ v(charge) val=$&half fall=1
    meas tran charge_rise when v(charge)=$&half rise=1
    let search_from = charge_rise - 2e-9
    if $polarity eq 0
      meas tran phase_width trig v(start) val=$&half rise=1 td=$&search_from targ v(start) val=$&half fall=1 td=$&search_from
    else
      meas tran phase_width trig v(start) val=$&half fall=1 td=$&search_from targ v(start) val=$&half rise=1 td=$&search_from
    end
    let above = v(charge) gt half
    let last = length(above) - 1
    let before = last - 1
    let rising = above[1,$&last] - above[0,$&before]
    let pulses = floor(mean(rising gt 0.5) * length(rising) + 0.5)
    if pulses lt $pulses_min
      set pulses_min = "$&pulses"
    end
    if pulses gt $pulses_max
      set pulses_max = "$&pulses"
    end
    let deviation = width - phase_width - $gate_offset
    let total = $deviation_sum + deviation
    set deviation_sum = "$&total"
    let total = $width_sum + width
    set width_sum = "$&total"
    if abs(deviation) gt $worst_deviation
      let magnitude = abs(deviation)
      set worst_deviation = "$&magnitude"
    end
    if width lt $width_min
      set width_min = "$&width"
    end
    if width gt $width_max
      set width_max = "$&width"
    end
  end
  set deviation_sum_$polarity = $deviation_sum
  set width_sum_$polarity = $width_sum
  let spread = $width_max - $width_min
  if spread gt $worst_spread
    set worst_spread = "$&spread"
  end
end

* ----------------------------------------------------------------------------
* Clears: timeout ends a charge with no stop, rst_n clears ended. A timeout
* run that sets ended reports 100 ns.
* ----------------------------------------------------------------------------

alter @vmode_src[pulse] = [ 0 0 1e-7 1e-10 1e-10 1e-8 2e-7 ]
alter @vlow_src[pulse] = [ 0 0 1e-7 1e-10 1e-10 1e-8 2e-7 ]
alter @vready_src[pulse] = [ 0 $&pulse_high 4e-9 1e-10 1e-10 1e-7 2e-7 ]
alter @vstart_src[pulse] = [ 0 $&pulse_high 8e-9 1e-10 1e-10 4e-9 1e-8 ]
alter @vtimeout_src[pulse] = [ 0 $&pulse_high 15e-9 1e-10 1e-10 1e-7 2e-7 ]
tran 50p 24n
meas tran timeout_delay trig v(timeout) val=$&half rise=1 targ v(charge) val=$&half fall=1
meas tran ended_timeout find v(ended) at=23.9n
set timeout_delay = "$&timeout_delay"
if ended_timeout gt half
  set timeout_delay = 1e-7
end

alter @vtimeout_src[pulse] = [ 0 0 1e-7 1e-10 1e-10 1e-8 2e-7 ]
alter @vstop_src[pulse] = [ 0 $&pulse_high 10e-9 1e-10 1e-10 4e-9 2e-7 ]
alter @vrst_src[pulse] = [ $&pulse_high 0 20e-9 1e-10 1e-10 5e-9 2e-7 ]
tran 50p 24n
meas tran reset_delay trig v(rst_n) val=$&half fall=1 targ v(ended) val=$&half fall=1
set reset_delay = "$&reset_delay"

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let width_0ps_ns = $width_0 * 1e9
let width_25ps_ns = $width_1 * 1e9
let width_1ns_ns = $width_2 * 1e9
let width_3ns_ns = $width_3 * 1e9
let width_diff_ps = ($width_1 - $width_0) * 1e12
let gate_offset_ps = $offset_3 * 1e12
let test_high_width_ns = $width_sum_0 / 10 * 1e9
let test_low_width_ns = $width_sum_1 / 10 * 1e9
let test_phase_error_ps = $worst_deviation * 1e12
let test_phase_spread_ps = $worst_spread * 1e12
let test_mode_skew_ps = ($deviation_sum_0 + $deviation_sum_1) / 20 * 1e12
let timeout_clear_ns = $timeout_delay * 1e9
let reset_clear_ns = $reset_delay * 1e9
let charge_pulses = $pulses_max
if $pulses_min lt 1
  let charge_pulses = $pulses_min
end

echo "width_0ps_ns = $&width_0ps_ns"
echo "width_25ps_ns = $&width_25ps_ns"
echo "width_1ns_ns = $&width_1ns_ns"
echo "width_3ns_ns = $&width_3ns_ns"
echo "width_diff_ps = $&width_diff_ps"
echo "gate_offset_ps = $&gate_offset_ps"
echo "test_high_width_ns = $&test_high_width_ns"
echo "test_low_width_ns = $&test_low_width_ns"
echo "test_phase_error_ps = $&test_phase_error_ps"
echo "test_phase_spread_ps = $&test_phase_spread_ps"
echo "test_mode_skew_ps = $&test_mode_skew_ps"
echo "charge_pulses = $&charge_pulses"
echo "ended_held = $ended_held"
echo "early_stop_pulses = $early_stop_pulses"
echo "timeout_clear_ns = $&timeout_clear_ns"
echo "reset_clear_ns = $&reset_clear_ns"
.endc

.end
