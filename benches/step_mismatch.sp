fusvern slave step charge from the pulse generator
* ============================================================================
* step_mismatch.sp  slave step charge from the pulse generator
* ============================================================================
.include ../spice/fusvern_pumps.spice
.param vdd=1.8 vpre=0.75 ibias=12.5u

* ----------------------------------------------------------------------------
* Supply and bias, as the bias block delivers them
* ----------------------------------------------------------------------------
vvdd     vdd       0     {vdd}
ivbn     vdd       vbn   5u
xvbn     vbn       vbn   0    0    sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ivbp     vbp       0     5u
xvbp     vbp       vbp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
iibm     ibm       0     {ibias}
iibs     ibs       0     {ibias}
vvpre    vpre_src  0     {vpre}
rvpre    vpre_src  vpre  1k

* ----------------------------------------------------------------------------
* Clock and enable through kit buffers, master and precharge idle
* ----------------------------------------------------------------------------
* 100 MHz clock with edges at 2, 7, 12 ns and so on; enabled from 3.3 ns
vclk     clk_src   0     pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
xbclk    clk_src   0 0 vdd vdd clk       sky130_fd_sc_hd__buf_2
venable  en_src    0     pulse(0 {vdd} 3.3n 100p 100p 100n 200n)
xben     en_src    0 0 vdd vdd pulse_en  sky130_fd_sc_hd__buf_2
vlow     low_src   0     0
xbch     low_src   0 0 vdd vdd charge    sky130_fd_sc_hd__buf_2
xbpre    low_src   0 0 vdd vdd pre       sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Pulse generator into the pumps, Vs held mid range
* ----------------------------------------------------------------------------
xpulse   vdd 0 vbn vbp clk pulse_en up dn tick stepping  fusvern_pulse_gen
cwup     up        0     10f
cwdn     dn        0     10f
xtick    tick      0 0 vdd vdd tick_out  sky130_fd_sc_hd__buf_2
xstep    stepping  0 0 vdd vdd step_out  sky130_fd_sc_hd__buf_2
xpumps   vdd 0 ibm ibs vbn charge up dn pre vpre vm vs  fusvern_pumps
vvm      vm        0     0.95
vvs      vs        0     0.95

.control
set num_threads=1
option reltol=1e-4 abstol=1e-13 chgtol=1e-17
save i(vvs)

* Two steps and a free time step keep a mismatch sample near 30 CPU seconds.
* At tt these two steps read 0.6 % below the settled step after 50 ns, and
* the free time step moves them by 0.1 %.
tran 20p 22n

* steps from the edges at 12 and 17 ns
meas tran q_steps integ i(vvs) from=11.5n to=21.5n
let step_charge_fc = 1e15*q_steps/2
let step_lsb_ratio = step_charge_fc/5
print step_charge_fc step_lsb_ratio
.endc
.end
