fusvern_pulse_gen block testbench
* ============================================================================
* pulse_gen_tb.sp  pulse generator widths, first step and supply
* ============================================================================

.include ../spice/fusvern_pulse_gen.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd       vdd    0   {vdd}
vsense    vdd    vddp 0
ibias_n   vdd    vbn  5u
xbias_n   vbn    vbn  0    0    sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibias_p   vbp    0    5u
xbias_p   vbp    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 100 MHz clock with edges at 2, 7, 12 ns and so on
vclk      clk_src    0  pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xclk      clk_src    0  0  vdd  vdd  clk       sky130_fd_sc_hd__buf_2

* enable rises mid cycle and falls 30 ns later
venable   enable_src 0  pulse(0 {vdd} 25.3n 100p 100p 30n 200n)
xenable   enable_src 0  0  vdd  vdd  pulse_en  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------

xdut      vddp 0 vbn vbp clk pulse_en up dn tick stepping fusvern_pulse_gen

xup_load  up        0  0  vdd  vdd  up_pump   sky130_fd_sc_hd__inv_2
cup       up        0  10f
xdn_load  dn        0  0  vdd  vdd  dn_pump   sky130_fd_sc_hd__inv_2
cdn       dn        0  10f
xtick_ld  tick      0  0  vdd  vdd  tick_out  sky130_fd_sc_hd__buf_2
xstep_ld  stepping  0  0  vdd  vdd  step_out  sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(clk) v(up) v(dn) v(tick) v(stepping) i(vsense)
+    v(xdut.down_ramp) v(xdut.up_ramp) v(xdut.down_share) v(xdut.up_share)
+    v(xdut.down_sink) v(xdut.up_sink) v(xdut.down_start) v(xdut.up_start) v(xdut.ramp_bias)
tran 2p 70n
write pulse_gen_tb.raw
let half = v(vdd)[0]/2

* T1 - T2 nominal, ps: the whole converter's LSB is 25 ps at tt with it
let nominal_ps = 375

* ----------------------------------------------------------------------------
* Enabled steps
* ----------------------------------------------------------------------------

* Six steps at 32 to 57 ns: a (the first) and c, e follow rising clock
* edges, b, d and f falling ones.
meas tran dn_rise_a  when v(dn)=half rise=1 td=30n
meas tran dn_fall_a  when v(dn)=half fall=1 td=30n
meas tran up_rise_a  when v(up)=half rise=1 td=30n
meas tran up_fall_a  when v(up)=half fall=1 td=30n
meas tran dn_rise_b  when v(dn)=half rise=2 td=30n
meas tran dn_fall_b  when v(dn)=half fall=2 td=30n
meas tran up_rise_b  when v(up)=half rise=2 td=30n
meas tran up_fall_b  when v(up)=half fall=2 td=30n
meas tran dn_rise_c  when v(dn)=half rise=3 td=30n
meas tran dn_fall_c  when v(dn)=half fall=3 td=30n
meas tran up_rise_c  when v(up)=half rise=3 td=30n
meas tran up_fall_c  when v(up)=half fall=3 td=30n
meas tran dn_rise_d  when v(dn)=half rise=4 td=30n
meas tran dn_fall_d  when v(dn)=half fall=4 td=30n
meas tran up_rise_d  when v(up)=half rise=4 td=30n
meas tran up_fall_d  when v(up)=half fall=4 td=30n
meas tran dn_rise_e  when v(dn)=half rise=5 td=30n
meas tran dn_fall_e  when v(dn)=half fall=5 td=30n
meas tran up_rise_e  when v(up)=half rise=5 td=30n
meas tran up_fall_e  when v(up)=half fall=5 td=30n
meas tran dn_rise_f  when v(dn)=half rise=6 td=30n
meas tran dn_fall_f  when v(dn)=half fall=6 td=30n
meas tran up_rise_f  when v(up)=half rise=6 td=30n
meas tran up_fall_f  when v(up)=half fall=6 td=30n

* ----------------------------------------------------------------------------
* Tick, enable and supply
* ----------------------------------------------------------------------------

meas tran clk_edge_c   when v(clk)=half cross=1 td=41n
meas tran tick_rise_c  when v(tick)=half rise=1 td=41n
meas tran tick_fall_c  when v(tick)=half fall=1 td=41n
meas tran step_on      when v(stepping)=half rise=1 td=20n
meas tran step_off     when v(stepping)=half fall=1 td=20n
meas tran clk_edge_on  when v(clk)=half cross=1 td=26n
meas tran clk_edge_off when v(clk)=half cross=1 td=56n
meas tran isense       avg i(vsense) from=32n to=52n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let step_a = (up_fall_a - up_rise_a) - (dn_fall_a - dn_rise_a)
let step_b = (up_fall_b - up_rise_b) - (dn_fall_b - dn_rise_b)
let step_c = (up_fall_c - up_rise_c) - (dn_fall_c - dn_rise_c)
let step_d = (up_fall_d - up_rise_d) - (dn_fall_d - dn_rise_d)
let step_e = (up_fall_e - up_rise_e) - (dn_fall_e - dn_rise_e)
let step_f = (up_fall_f - up_rise_f) - (dn_fall_f - dn_rise_f)
let difference_ps        = (step_b + step_c + step_d + step_e + step_f)/5*1e12
let difference_error_pct = (difference_ps/nominal_ps - 1)*100
let first_step_error_ps  = step_a*1e12 - difference_ps
let polarity_error_ps    = ((step_c + step_e)/2 - (step_b + step_d + step_f)/3)*1e12
let t2_ns                = (dn_fall_c - dn_rise_c + dn_fall_d - dn_rise_d)/2*1e9
let t1_ns                = (up_fall_c - up_rise_c + up_fall_d - up_rise_d)/2*1e9
let gap_ns               = (up_rise_c - dn_fall_c)*1e9
let span_ns              = (up_fall_c - dn_rise_c)*1e9
let tick_width_ns        = (tick_fall_c - tick_rise_c)*1e9
let tick_lead_ps         = (dn_rise_c - tick_rise_c)*1e12
let step_start_ns        = (dn_rise_c - clk_edge_c)*1e9
let stepping_on_ns       = (step_on - clk_edge_on)*1e9
let stepping_off_ns      = (step_off - clk_edge_off)*1e9
let idd_ua               = isense*1e6

print t1_ns t2_ns difference_ps difference_error_pct gap_ns span_ns first_step_error_ps polarity_error_ps
print tick_width_ns tick_lead_ps step_start_ns stepping_on_ns stepping_off_ns idd_ua
.endc

.end
