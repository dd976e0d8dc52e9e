fusvern pulse generator enable swept across the retiming edge
* ============================================================================
* pulse_en_sweep.sp  steps made against steps counted, enable swept
* ============================================================================

.include ../spice/fusvern_pulse_gen.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd       vdd    0   {vdd}
ibias_n   vdd    vbn  5u
xbias_n   vbn    vbn  0    0    sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibias_p   vbp    0    5u
xbias_p   vbp    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* clock edges at 2, 7, 12 ns and so on; the enable opens for exactly four
* clock periods, so its rise and fall sit at the same phase of the step
vclk      clk_src    0  pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xclk      clk_src    0  0  vdd  vdd  clk       sky130_fd_sc_hd__buf_2
venable   enable_src 0  pulse(0 {vdd} 22.5n 100p 100p 39.9n 200n)
xenable   enable_src 0  0  vdd  vdd  pulse_en  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut      vdd 0 vbn vbp clk pulse_en up dn tick stepping fusvern_pulse_gen
xup_load  up        0  0  vdd  vdd  up_pump   sky130_fd_sc_hd__inv_2
cup       up        0  10f
xdn_load  dn        0  0  vdd  vdd  dn_pump   sky130_fd_sc_hd__inv_2
cdn       dn        0  10f
xtick_ld  tick      0  0  vdd  vdd  tick_out  sky130_fd_sc_hd__buf_2
xstep_ld  stepping  0  0  vdd  vdd  step_out  sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"
set threshold = "$&supply/2"
save v(up) v(tick) v(stepping) v(pulse_en)

* The retiming flip-flop may power up set, so only pulses after 15 ns,
* when it has cleared, are counted. The enable's edges move from 0.5 ns to 2.5 ns after a clock edge in
* 100 ps steps, across the end of the up window that retimes it. The
* controller counts a step at every tick that finds stepping high, so the
* up pulses that reach the pump must equal those ticks. The first up pulse
* moves by one step where the enable crosses the retiming edge, which shows
* that the sweep spans it. Each transient makes a plot of its own, so the
* tallies live in the op plot.
let error_max = 0
let steps_low = 1000
let steps_high = 0
let retimed_moves = 0
let previous_first = 0
let run = 0
while run < 21
  let start = 22.5n + run*100p
  alter @venable[pulse] = [ 0 $high $&start 100p 100p 39.9n 200n ]
  tran 10p 70n
  let half = $threshold
  let count = length(time)
  let up_high = v(up) gt half
  let counted_high = (v(tick) gt half)*(v(stepping) gt half)
  let settled = time[1,count-1] gt 15n
  let up_rises = up_high[1,count-1]*(1 - up_high[0,count-2])*settled
  let counted_rises = counted_high[1,count-1]*(1 - counted_high[0,count-2])*settled
  let made = mean(up_rises)*(count-1)
  let counted = mean(counted_rises)*(count-1)
  let first_up = vecmin(time[1,count-1] + (1 - up_rises))
  set made_now = "$&made"
  set counted_now = "$&counted"
  set first_now = "$&first_up"
  setplot op1
  if run > 0
    if abs($first_now - previous_first) > 2.5n
      let retimed_moves = retimed_moves + 1
    end
  end
  let previous_first = $first_now
  let difference = abs($made_now - $counted_now)
  if difference > error_max
    let error_max = difference
  end
  if $made_now < steps_low
    let steps_low = $made_now
  end
  if $made_now > steps_high
    let steps_high = $made_now
  end
  echo "run $&run: enable at $&start s, steps made $made_now, counted $counted_now, first up pulse at $first_now s"
  let run = run + 1
end
let count_error_steps = error_max
let steps_made_min = steps_low
let steps_made_max = steps_high
let first_step_moves = retimed_moves
print count_error_steps steps_made_min steps_made_max first_step_moves
.endc
.end
