* fusvern slave pump: capacitance of the steering tail nodes
* ============================================================================
* tail_cap.sp  capacitance of sps1 and sns1 at their working levels
* ============================================================================
.include ../spice/fusvern_pumps.spice
.include ../spice/fusvern_pump_control.spice
.param vdd=1.8 vpre=0.75 ibias=12.5u

* ----------------------------------------------------------------------------
* Supply and bias, as the bias block delivers them
* ----------------------------------------------------------------------------
vvdd     vdd       0     {vdd}
ivbn     vdd       vbn   5u
xvbn     vbn       vbn   0  0  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
iibs     ibs       0     {ibias}
iibm     ibm       0     {ibias}
vvpre    vpre_src  0     {vpre}
rvpre    vpre_src  vpre  1k

* ----------------------------------------------------------------------------
* Digital inputs through kit buffers
* ----------------------------------------------------------------------------
vup      up_src    0     0
vdn      dn_src    0     0
vpre     pre_src   0     0
xbup     up_src    0 0 vdd vdd up   sky130_fd_sc_hd__buf_2
xbdn     dn_src    0 0 vdd vdd dn   sky130_fd_sc_hd__buf_2
xbpre    pre_src   0 0 vdd vdd pre  sky130_fd_sc_hd__buf_2
xbch     pre_src   0 0 vdd vdd charge sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Both pumps, master idle, Vs held by the bench
* ----------------------------------------------------------------------------
xpumps   vdd 0 ibm ibs vbn charge up dn pre vpre vm vs  fusvern_pumps
vvs      vs        0     0.95

* ----------------------------------------------------------------------------
* Second array for the capacitance of sps1 and sns1
* ----------------------------------------------------------------------------
* Its steering devices are all off and 1 kH chokes hold sps1 and sns1 at the
* main array's working levels, so a 1 A AC current into each node reads its
* capacitance. The cascode gates share the main pumps' bias rails.
iibm2    ibm2      0     {ibias}
iibs2    ibs2      0     {ibias}
vhold    hold      0     0.95
xcap     vdd 0 ibm2 ibs2 xpumps.vcpm xpumps.vcnm xpumps.vcps xpumps.vcns
+        vdd vdd 0 0 vdd vdd 0 0 hold hold hold hold  fusvern_pump_array
vsps1    sps1_level 0    1.4
lsps1    sps1_level xcap.sps1  1k
isps1    0         xcap.sps1  dc 0 ac 1
vsns1    sns1_level 0    0.45
lsns1    sns1_level xcap.sns1  1k
isns1    0         xcap.sns1  dc 0 ac 1

.control
set num_threads=1

op
let supply = v(vdd)
set high = $&supply

* sps1 and sns1 of the second array at the working levels
alter vup dc = $high
op
let level = v(xpumps.xarray.sps1)
set sps1_level = $&level
alter vup dc = 0
alter vdn dc = $high
op
let level = v(xpumps.xarray.sns1)
set sns1_level = $&level
alter vdn dc = 0
alter vsps1 dc = $sps1_level
alter vsns1 dc = $sns1_level
ac lin 1 100meg 100meg
let cap = 1e15*imag(1/v(xcap.sps1))/(2*pi*100e6)
set sps1_ff = $&cap
let cap = 1e15*imag(1/v(xcap.sns1))/(2*pi*100e6)
set sns1_ff = $&cap
echo "sps1_ff = $sps1_ff"
echo "sns1_ff = $sns1_ff"
.endc
.end
