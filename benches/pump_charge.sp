fusvern pumps: charge of fixed-width steering pulses
* ============================================================================
* pump_charge.sp  step charge and master charge linearity
* ============================================================================
.include ../spice/fusvern_pumps.spice
.param vdd=1.8 vpre=0.75 ibias=12.5u

* ----------------------------------------------------------------------------
* Supply and bias, as the bias block delivers them
* ----------------------------------------------------------------------------
vvdd     vdd       0     {vdd}
ivbn     vdd       vbn   5u
xvbn     vbn       vbn   0  0  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
iibm     ibm       0     {ibias}
iibs     ibs       0     {ibias}
vvpre    vpre_src  0     {vpre}
rvpre    vpre_src  vpre  1k

* ----------------------------------------------------------------------------
* Slave steps, one every 5 ns from 5 ns to 30 ns
* ----------------------------------------------------------------------------
* Widths at half swing are T2 = 0.4 ns and T1 = 0.775 ns, 0.1 ns apart. The
* series sources steer a pump statically for the DC currents.
vdn      dn_src    dn_hold  pulse(0 {vdd} 5n 100p 100p 300p 5n 6)
vdnhold  dn_hold   0        0
vup      up_src    up_hold  pulse(0 {vdd} 5.5n 100p 100p 675p 5n 6)
vuphold  up_hold   0        0

* ----------------------------------------------------------------------------
* Master charge pulses, 0.3 to 1.0 ns in 25 ps steps, 6 ns apart from 40 ns
* ----------------------------------------------------------------------------
vcharge  charge_src 0  pwl(0 0 40.000n 0 40.100n {vdd} 40.300n {vdd} 40.400n 0 46.000n 0 
+ 46.100n {vdd} 46.325n {vdd} 46.425n 0 52.000n 0 52.100n {vdd} 52.350n {vdd} 52.450n 0 58.000n 0 
+ 58.100n {vdd} 58.375n {vdd} 58.475n 0 64.000n 0 64.100n {vdd} 64.400n {vdd} 64.500n 0 70.000n 0 
+ 70.100n {vdd} 70.425n {vdd} 70.525n 0 76.000n 0 76.100n {vdd} 76.450n {vdd} 76.550n 0 82.000n 0 
+ 82.100n {vdd} 82.475n {vdd} 82.575n 0 88.000n 0 88.100n {vdd} 88.500n {vdd} 88.600n 0 94.000n 0 
+ 94.100n {vdd} 94.525n {vdd} 94.625n 0 100.000n 0 100.100n {vdd} 100.550n {vdd} 100.650n 0 
+ 106.000n 0 106.100n {vdd} 106.575n {vdd} 106.675n 0 112.000n 0 112.100n {vdd} 112.600n {vdd} 
+ 112.700n 0 118.000n 0 118.100n {vdd} 118.625n {vdd} 118.725n 0 124.000n 0 124.100n {vdd} 
+ 124.650n {vdd} 124.750n 0 130.000n 0 130.100n {vdd} 130.675n {vdd} 130.775n 0 136.000n 0 
+ 136.100n {vdd} 136.700n {vdd} 136.800n 0 142.000n 0 142.100n {vdd} 142.725n {vdd} 142.825n 0 
+ 148.000n 0 148.100n {vdd} 148.750n {vdd} 148.850n 0 154.000n 0 154.100n {vdd} 154.775n {vdd} 
+ 154.875n 0 160.000n 0 160.100n {vdd} 160.800n {vdd} 160.900n 0 166.000n 0 166.100n {vdd} 
+ 166.825n {vdd} 166.925n 0 172.000n 0 172.100n {vdd} 172.850n {vdd} 172.950n 0 178.000n 0 
+ 178.100n {vdd} 178.875n {vdd} 178.975n 0 184.000n 0 184.100n {vdd} 184.900n {vdd} 185.000n 0 
+ 190.000n 0 190.100n {vdd} 190.925n {vdd} 191.025n 0 196.000n 0 196.100n {vdd} 196.950n {vdd} 
+ 197.050n 0 202.000n 0 202.100n {vdd} 202.975n {vdd} 203.075n 0 208.000n 0 208.100n {vdd} 
+ 209.000n {vdd} 209.100n 0)
vprelow  pre_src   0     0

* ----------------------------------------------------------------------------
* Drivers, kit buffers with wire loads
* ----------------------------------------------------------------------------
xbdn     dn_src     0 0 vdd vdd dn      sky130_fd_sc_hd__buf_2
xbup     up_src     0 0 vdd vdd up      sky130_fd_sc_hd__buf_2
xbch     charge_src 0 0 vdd vdd charge  sky130_fd_sc_hd__buf_2
xbpre    pre_src    0 0 vdd vdd pre     sky130_fd_sc_hd__buf_2
cwdn     dn         0     10f
cwup     up         0     10f
cwch     charge     0     10f

* ----------------------------------------------------------------------------
* Pumps, Vm and Vs held mid range
* ----------------------------------------------------------------------------
xpumps   vdd 0 ibm ibs vbn charge up dn pre vpre vm vs  fusvern_pumps
vvm      vm        0     0.95
vvs      vs        0     0.95

.control
set num_threads=1
option reltol=1e-4 abstol=1e-13 chgtol=1e-16

* ----------------------------------------------------------------------------
* DC currents of the slave, each pump steered statically
* ----------------------------------------------------------------------------
op
let supply = v(vdd)
set supply = $&supply
alter vuphold dc = $supply
op
let current = i(vvs)
set iup = $&current
alter vuphold dc = 0
alter vdnhold dc = $supply
op
let current = -i(vvs)
set idn = $&current
alter vdnhold dc = 0

* ----------------------------------------------------------------------------
* Slave steps and master pulses at the corner temperature
* ----------------------------------------------------------------------------
save v(up) v(dn) v(charge) i(vvs) i(vvm)
+ v(xpumps.pgvm) v(xpumps.pgdm) v(xpumps.ngvdd) v(xpumps.ngdm) v(xpumps.xarray.mps1) v(xpumps.xarray.mns1)
+ v(xpumps.xcontrol.vsw) v(xpumps.dm)
+ v(xpumps.pgvs) v(xpumps.pgds) v(xpumps.ngvs) v(xpumps.ngds) v(xpumps.xarray.sps1) v(xpumps.xarray.sns1)
+ v(xpumps.xcontrol.vswp) v(xpumps.xcontrol.vswn) v(xpumps.ds)
tran 10p 215n 0 20p

let half = $supply/2

* step charge, mean of the steps at 15 to 30 ns
meas tran dn_rise when v(dn)=half rise=3
meas tran dn_fall when v(dn)=half fall=3
meas tran up_rise when v(up)=half rise=3
meas tran up_fall when v(up)=half fall=3
meas tran q_steps integ i(vvs) from=14.5n to=34.5n
let t2_width = dn_fall - dn_rise
let t1_width = up_fall - up_rise
set t1_width = $&t1_width
set t2_width = $&t2_width
let step_fc = 1e15*q_steps/4
let ideal_fc = 1e15*($iup*t1_width - $idn*t2_width)
let slave_step_ratio = step_fc/ideal_fc
let slave_edge_fc = step_fc - ideal_fc
let slave_t1_ps = 1e12*t1_width
let slave_t2_ps = 1e12*t2_width
let slave_iup_ua = 1e6*$iup
let slave_idn_ua = 1e6*$idn

* master charge of each pulse, 1 ns before it to 5 ns after
let count = 29
let width = 0.3e-9 + 25e-12*vector(count)
let charge_fc = 0*vector(count)
let k = 0
while k < count
  let from_time = 39e-9 + 6e-9*k
  let to_time = from_time + 6e-9
  meas tran q_pulse integ i(vvm) from=$&from_time to=$&to_time
  let charge_fc[k] = 1e15*q_pulse
  let k = k + 1
end

* straight-line fit against the width at the buffer output
meas tran ch_rise when v(charge)=half rise=1
meas tran ch_fall when v(charge)=half fall=1
let skew = ch_fall - ch_rise - 0.3e-9
let width = width + skew
let sum_w = count*mean(width)
let sum_q = count*mean(charge_fc)
let sum_ww = count*mean(width*width)
let sum_wq = count*mean(width*charge_fc)
let slope = (count*sum_wq - sum_w*sum_q)/(count*sum_ww - sum_w*sum_w)
let offset = (sum_q - slope*sum_w)/count
let residual = charge_fc - (offset + slope*width)
let master_linearity_lsb = max(abs(vecmax(residual)), abs(vecmin(residual)))/2.5
let master_dead_time_ps = -1e12*offset/slope
let master_current_ua = 1e-9*slope
let k = 0
while k < count
  let width_ps = 1e12*width[k]
  let pulse_fc = charge_fc[k]
  let residual_fc = residual[k]
  echo "master pulse $&k: width_ps $&width_ps charge_fc $&pulse_fc residual_fc $&residual_fc"
  let k = k + 1
end
print slave_step_ratio slave_edge_fc slave_t1_ps slave_t2_ps slave_iup_ua slave_idn_ua
print master_linearity_lsb master_dead_time_ps master_current_ua

* ----------------------------------------------------------------------------
* Slave edge term at -40, 27 and 85 C
* ----------------------------------------------------------------------------
foreach temperature -40 27 85
  option temp=$temperature
  alter vuphold dc = $supply
  op
  let current = i(vvs)
  set iup = $&current
  alter vuphold dc = 0
  alter vdnhold dc = $supply
  op
  let current = -i(vvs)
  set idn = $&current
  alter vdnhold dc = 0
  tran 10p 35n 0 10p
  meas tran q_steps_t integ i(vvs) from=14.5n to=34.5n
  let ideal_t = 1e15*($iup*$t1_width - $idn*$t2_width)
  let edge_t = 1e15*q_steps_t/4 - ideal_t
  set edge_$temperature = $&edge_t
  set ideal_$temperature = $&ideal_t
end
let edges = vector(3)
let edges[0] = $edge_-40
let edges[1] = $edge_27
let edges[2] = $edge_85
let slave_edge_m40_fc = $edge_-40
let slave_edge_27_fc = $edge_27
let slave_edge_85_fc = $edge_85
let slave_edge_drift_pct = 100*(vecmax(edges) - vecmin(edges))/$ideal_27
print slave_edge_m40_fc slave_edge_27_fc slave_edge_85_fc slave_edge_drift_pct
.endc
.end
