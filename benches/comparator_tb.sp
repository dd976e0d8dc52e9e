fusvern_comparator block testbench
* ============================================================================
* comparator_tb.sp  comparator offset, decision delay, kick-back and supply
* ============================================================================

.include ../spice/fusvern_comparator.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd       vdd    0    {vdd}
ibias_n   vdd    vbn  5u
xbias_n   vbn    vbn  0    0    sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibias_p   vbp    0    5u
xbias_p   vbp    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Slave staircase relative to its final level. Each step drops 2.5 mV in
* 0.4 ns, waits 0.15 ns and rises 5 mV in 0.8 ns; the last step ends at
* 36.35 ns on the final level.
vstair    stair  0  pwl(
+ 0n -15m  10n -15m  10.4n -17.5m  10.55n -17.5m
+ 11.35n -12.5m  15n -12.5m  15.4n -15m  15.55n -15m
+ 16.35n -10m  20n -10m  20.4n -12.5m  20.55n -12.5m
+ 21.35n -7.5m  25n -7.5m  25.4n -10m  25.55n -10m
+ 26.35n -5m  30n -5m  30.4n -7.5m  30.55n -7.5m
+ 31.35n -2.5m  35n -2.5m  35.4n -5m  35.55n -5m
+ 36.35n 0m )

* slow ramp from -2 mV to +2 mV and back, 20 uV/ns
vramp     ramp   0  pwl(0 -2m 200n 2m 400n -2m)

* ----------------------------------------------------------------------------
* Common mode 0.75 V
* ----------------------------------------------------------------------------

* staircase instance; vshift_075 is set from the measured offset
vinn_075      inn_src_075     0               0.75
rinn_075      inn_src_075     inn_075         1k
cinn_075      inn_075         0               1p
vshift_075    shift_075       0               0.75
estair_075    inp_raw_075     shift_075       stair 0 1
vinp_075      inp_raw_075     inp_src_075     0
rinp_075      inp_src_075     inp_075         1k
cinp_075      inp_075         0               5f
vsup_075      vdd             vdd_075         0
xstep_075     vdd_075 0 vbn vbp inp_075 inn_075 out_075 fusvern_comparator
xload_075     out_075 0 0 vdd vdd load_075 sky130_fd_sc_hd__buf_2

* ramp instance
vrinn_075     rinn_src_075    0               0.75
rrinn_075     rinn_src_075    rinn_075        1k
crinn_075     rinn_075        0               1p
erinp_075     rinp_src_075    rinn_src_075    ramp 0 1
rrinp_075     rinp_src_075    rinp_075        1k
crinp_075     rinp_075        0               5f
xramp_075     vdd 0 vbn vbp rinp_075 rinn_075 rout_075 fusvern_comparator
xrload_075    rout_075 0 0 vdd vdd rload_075 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Common mode 1.0 V
* ----------------------------------------------------------------------------

* staircase instance; vshift_100 is set from the measured offset
vinn_100      inn_src_100     0               1.0
rinn_100      inn_src_100     inn_100         1k
cinn_100      inn_100         0               1p
vshift_100    shift_100       0               1.0
estair_100    inp_raw_100     shift_100       stair 0 1
vinp_100      inp_raw_100     inp_src_100     0
rinp_100      inp_src_100     inp_100         1k
cinp_100      inp_100         0               5f
vsup_100      vdd             vdd_100         0
xstep_100     vdd_100 0 vbn vbp inp_100 inn_100 out_100 fusvern_comparator
xload_100     out_100 0 0 vdd vdd load_100 sky130_fd_sc_hd__buf_2

* ramp instance
vrinn_100     rinn_src_100    0               1.0
rrinn_100     rinn_src_100    rinn_100        1k
crinn_100     rinn_100        0               1p
erinp_100     rinp_src_100    rinn_src_100    ramp 0 1
rrinp_100     rinp_src_100    rinp_100        1k
crinp_100     rinp_100        0               5f
xramp_100     vdd 0 vbn vbp rinp_100 rinn_100 rout_100 fusvern_comparator
xrload_100    rout_100 0 0 vdd vdd rload_100 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Common mode 1.25 V
* ----------------------------------------------------------------------------

* staircase instance; vshift_125 is set from the measured offset
vinn_125      inn_src_125     0               1.25
rinn_125      inn_src_125     inn_125         1k
cinn_125      inn_125         0               1p
vshift_125    shift_125       0               1.25
estair_125    inp_raw_125     shift_125       stair 0 1
vinp_125      inp_raw_125     inp_src_125     0
rinp_125      inp_src_125     inp_125         1k
cinp_125      inp_125         0               5f
vsup_125      vdd             vdd_125         0
xstep_125     vdd_125 0 vbn vbp inp_125 inn_125 out_125 fusvern_comparator
xload_125     out_125 0 0 vdd vdd load_125 sky130_fd_sc_hd__buf_2

* ramp instance
vrinn_125     rinn_src_125    0               1.25
rrinn_125     rinn_src_125    rinn_125        1k
crinn_125     rinn_125        0               1p
erinp_125     rinp_src_125    rinn_src_125    ramp 0 1
rrinp_125     rinp_src_125    rinp_125        1k
crinp_125     rinp_125        0               5f
xramp_125     vdd 0 vbn vbp rinp_125 rinn_125 rout_125 fusvern_comparator
xrload_125    rout_125 0 0 vdd vdd rload_125 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(out_075) v(out_100) v(out_125) v(rout_075) v(rout_100) v(rout_125)
+ i(vinn_075) i(vinn_100) i(vinn_125) i(vinp_075) i(vinp_100) i(vinp_125)
+ i(vsup_075) i(vsup_100) i(vsup_125) v(inn_100)

* offset from the slow ramp, as the mean of the rising and falling trips
tran 20p 400n
let half = v(vdd)[0]/2
meas tran ramp_rise_075 when v(rout_075)=half rise=1
meas tran ramp_fall_075 when v(rout_075)=half fall=1
let trip_up_075 = -2m + 4m*ramp_rise_075/200n
let trip_down_075 = 2m - 4m*(ramp_fall_075 - 200n)/200n
let offset_075 = (trip_up_075 + trip_down_075)/2
let lag_075 = (trip_up_075 - trip_down_075)/2
let final_075 = 0.75 + offset_075 + 0.25m
meas tran ramp_rise_100 when v(rout_100)=half rise=1
meas tran ramp_fall_100 when v(rout_100)=half fall=1
let trip_up_100 = -2m + 4m*ramp_rise_100/200n
let trip_down_100 = 2m - 4m*(ramp_fall_100 - 200n)/200n
let offset_100 = (trip_up_100 + trip_down_100)/2
let lag_100 = (trip_up_100 - trip_down_100)/2
let final_100 = 1.0 + offset_100 + 0.25m
meas tran ramp_rise_125 when v(rout_125)=half rise=1
meas tran ramp_fall_125 when v(rout_125)=half fall=1
let trip_up_125 = -2m + 4m*ramp_rise_125/200n
let trip_down_125 = 2m - 4m*(ramp_fall_125 - 200n)/200n
let offset_125 = (trip_up_125 + trip_down_125)/2
let lag_125 = (trip_up_125 - trip_down_125)/2
let final_125 = 1.25 + offset_125 + 0.25m

* staircase ending 0.25 mV over the trip point
alter vshift_075 dc = final_075
alter vshift_100 dc = final_100
alter vshift_125 dc = final_125
tran 10p 51.35n
let half = v(vdd)[0]/2
meas tran cross_075 when v(out_075)=half rise=1
let delay_075_ns = (cross_075 - 36.35n)*1e9
meas tran qinn_before_075 integ i(vinn_075) from=30n to=35n
meas tran qinn_after_075  integ i(vinn_075) from=35n to=51.35n
meas tran qinp_before_075 integ i(vinp_075) from=30n to=35n
meas tran qinp_after_075  integ i(vinp_075) from=35n to=51.35n
meas tran cross_100 when v(out_100)=half rise=1
let delay_100_ns = (cross_100 - 36.35n)*1e9
meas tran qinn_before_100 integ i(vinn_100) from=30n to=35n
meas tran qinn_after_100  integ i(vinn_100) from=35n to=51.35n
meas tran qinp_before_100 integ i(vinp_100) from=30n to=35n
meas tran qinp_after_100  integ i(vinp_100) from=35n to=51.35n
meas tran cross_125 when v(out_125)=half rise=1
let delay_125_ns = (cross_125 - 36.35n)*1e9
meas tran qinn_before_125 integ i(vinn_125) from=30n to=35n
meas tran qinn_after_125  integ i(vinn_125) from=35n to=51.35n
meas tran qinp_before_125 integ i(vinp_125) from=30n to=35n
meas tran qinp_after_125  integ i(vinp_125) from=35n to=51.35n
meas tran inn_max  max v(inn_100) from=35n to=51n
meas tran inn_min  min v(inn_100) from=35n to=51n
meas tran isup_low  avg i(vsup_100) from=25n to=30n
meas tran isup_high avg i(vsup_100) from=45n to=50n

let offset_075_mv  = tran1.offset_075*1e3
let offset_100_mv  = tran1.offset_100*1e3
let offset_125_mv  = tran1.offset_125*1e3
let offset_mv      = offset_100_mv
let ramp_lag_mv    = tran1.lag_100*1e3
let delay_ns       = delay_075_ns
if delay_100_ns > delay_ns
  let delay_ns = delay_100_ns
end
if delay_125_ns > delay_ns
  let delay_ns = delay_125_ns
end
let kick_inn_fc    = (qinn_after_100 - qinn_before_100)*1e15
let kick_inp_fc    = (qinp_after_100 - qinp_before_100)*1e15
let inn_swing_uv   = (inn_max - inn_min)*1e6
let idd_low_ua     = isup_low*1e6
let idd_high_ua    = isup_high*1e6
let idd_ua         = idd_low_ua
if idd_high_ua > idd_ua
  let idd_ua = idd_high_ua
end
print offset_075_mv offset_100_mv offset_125_mv offset_mv ramp_lag_mv
print delay_075_ns delay_100_ns delay_125_ns delay_ns
print kick_inn_fc kick_inp_fc inn_swing_uv idd_low_ua idd_high_ua idd_ua
.endc

.end
