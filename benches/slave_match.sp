* fusvern slave pump: up against down current over Vs
* ============================================================================
* slave_match.sp  slave up and down current match, DC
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

* 1 pA at 1 V from every node to ground: the extracted array's operating points
* otherwise fail gmin stepping and take minutes each
.option rshunt=1e12
.control
set num_threads=1

op
let supply = v(vdd)
set high = $&supply

* up steered to vs, then down
alter vup dc = $high
alter vdn dc = 0
dc vvs 0.74 1.26 0.01
let iup = i(vvs)
alter vup dc = 0
alter vdn dc = $high
dc vvs 0.74 1.26 0.01
let idn = -i(vvs)
let iup = dc1.iup
let level = v(vs)

* signed worst of 100 (Iup - Idn) / mean, over 0.75 to 1.15 V and over the sweep
let error = 100*(iup - idn)/((iup + idn)/2)
let inside = (level gt 0.7499) and (level lt 1.1501)
let hi = vecmax(error*inside)
let lo = vecmin(error*inside)
let pick = abs(hi) ge abs(lo)
let error_pct = pick*hi + (1 - pick)*lo
let hi = vecmax(error)
let lo = vecmin(error)
let pick = abs(hi) ge abs(lo)
let error_wide_pct = pick*hi + (1 - pick)*lo

* each current at 0.95 V (point 21), and its spread over 0.75 to 1.15 V
let iup_ua = 1e6*iup[21]
let idn_ua = 1e6*idn[21]
let iup_span_pct = 100*(vecmax(iup[1,41]) - vecmin(iup[1,41]))/iup[21]
let idn_span_pct = 100*(vecmax(idn[1,41]) - vecmin(idn[1,41]))/idn[21]

print error_pct
print error_wide_pct
print iup_ua
print idn_ua
print iup_span_pct
print idn_span_pct
.endc
.end
