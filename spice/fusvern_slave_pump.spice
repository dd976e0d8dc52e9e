* ============================================================================
* fusvern_slave_pump.spice    matched 12.5 uA up and down pump
* ============================================================================
* The follower's inverting input is brought out as sense so that a testbench can
* open the loop; fusvern_slave_pump below ties it to the dummy node.
.subckt fusvern_slave_pump_core vdd vss ibs vbn up dn pre vpre vs dummy sense

* ----------------------------------------------------------------------------
* Reference and bias
* ----------------------------------------------------------------------------
* 160/8 unit: long L for up against down matching, Vdsat 0.11 V
Xpref      pr0     ibs     vdd     vdd  sky130_fd_pr__pfet_01v8     w=160   l=8    ad=46.4   as=46.4   pd=320.58  ps=320.58
* 40/1 cascode, weak inversion; the ibs node closes the wide-swing loop
Xpcref     ibs     vcp     pr0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58

* copy into the down diode
Xpcopy     pc0     ibs     vdd     vdd  sky130_fd_pr__pfet_01v8     w=160   l=8    ad=46.4   as=46.4   pd=320.58  ps=320.58
Xpccopy    gn      vcp     pc0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
* 60/8 unit for matching, 16/1 cascode
Xnccopy    gn      vcn     nr0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xnref      nr0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=60    l=8    ad=17.4   as=17.4   pd=120.58  ps=120.58

* vcp: 2.5/2 diode on one bias unit sets 0.17 to 0.23 V across the units
Xpbias     vcp     vcp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=2.5   l=2    ad=0.725  as=0.725  pd=5.58    ps=5.58
Xnbiasp    vcp     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
* vcn: 64/8 copy gives 5 uA, 1/2 diode sets 0.17 to 0.19 V across the sink unit
Xpbiasn    vcn     ibs     vdd     vdd  sky130_fd_pr__pfet_01v8     w=64    l=8    ad=18.56  as=18.56  pd=128.58  ps=128.58
Xnbias     vcn     vcn     vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29   as=0.29   pd=2.58    ps=2.58

* vswp: on level of the up steering gates, 3/2 diodes on two bias units
Xpswp0     vswp    vswp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=3     l=2    ad=0.87   as=0.87   pd=6.58    ps=6.58
Xnswp0     vswp    vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
Xpswp1     vswp    vswp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=3     l=2    ad=0.87   as=0.87   pd=6.58    ps=6.58
Xnswp1     vswp    vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
* 20/20 gate decoupling, about 3 pF
Xpdecp     vdd     vswp    vdd     vdd  sky130_fd_pr__pfet_01v8     w=20    l=20   ad=5.8    as=5.8    pd=40.58   ps=40.58
* vswn: on level of the down steering gates, 0.42/4.5 diodes fed 5 uA each,
* about 1.3 V so that a pfet can pull the gates up to it
Xpswn0     vswn    ibs     vdd     vdd  sky130_fd_pr__pfet_01v8     w=64    l=8    ad=18.56  as=18.56  pd=128.58  ps=128.58
Xnswn0     vswn    vswn    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=4.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
Xpswn1     vswn    ibs     vdd     vdd  sky130_fd_pr__pfet_01v8     w=64    l=8    ad=18.56  as=18.56  pd=128.58  ps=128.58
Xnswn1     vswn    vswn    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=4.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
* 20/20 gate decoupling, about 3 pF
Xndecn     vss     vswn    vss     vss  sky130_fd_pr__nfet_01v8     w=20    l=20   ad=5.8    as=5.8    pd=40.58   ps=40.58

* ----------------------------------------------------------------------------
* Up source
* ----------------------------------------------------------------------------
* matched to pref and pcref
Xpup       ps0     ibs     vdd     vdd  sky130_fd_pr__pfet_01v8     w=160   l=8    ad=46.4   as=46.4   pd=320.58  ps=320.58
Xpcup      ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
* The steering pair is a second cascode with its on gate at vswp, so ps1 does
* not follow vs and every step sees the same parasitics. 5/0.15 keeps the gate
* charge near 13 fC a switch, which the vswp diodes absorb.
Xpstvs     vs      pgvs    ps1     vdd  sky130_fd_pr__pfet_01v8     w=5     l=0.15 ad=1.45   as=1.45   pd=10.58   ps=10.58
Xpstdm     dummy   pgdm    ps1     vdd  sky130_fd_pr__pfet_01v8     w=5     l=0.15 ad=1.45   as=1.45   pd=10.58   ps=10.58

* ----------------------------------------------------------------------------
* Down sink
* ----------------------------------------------------------------------------
* matched to nref and nccopy
Xndn       ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=60    l=8    ad=17.4   as=17.4   pd=120.58  ps=120.58
Xncdn      ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
* 0.6/0.5 steering cascodes, on gate at vswn; strong inversion puts vswn near
* 1.3 V and leaves 0.4 V of Vds at vs 0.74 V
Xnstvs     vs      ngvs    ns1     vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.5  ad=0.174  as=0.174  pd=1.78    ps=1.78
Xnstdm     dummy   ngdm    ns1     vss  sky130_fd_pr__nfet_01v8     w=0.6   l=0.5  ad=0.174  as=0.174  pd=1.78    ps=1.78

* ----------------------------------------------------------------------------
* Up steering
* ----------------------------------------------------------------------------
* cross-coupled NORs, make before break
Xiup       up      vss     vss     vdd     vdd     upb     sky130_fd_sc_hd__inv_1
Xrup1      up      uq2     vss     vss     vdd     vdd     uq1     sky130_fd_sc_hd__nor2_1
Xrup2      upb     uq1     vss     vss     vdd     vdd     uq2     sky130_fd_sc_hd__nor2_1
Xiuq1      uq1     vss     vss     vdd     vdd     uq1b    sky130_fd_sc_hd__inv_1
Xiuq2      uq2     vss     vss     vdd     vdd     uq2b    sky130_fd_sc_hd__inv_1
* drivers between vdd and vswp, minimum size for 8 fF of gate
Xpdrvs     pgvs    uq1b    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58
Xndrvs     pgvs    uq1b    vswp    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58
Xpdrdm     pgdm    uq2b    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58
Xndrdm     pgdm    uq2b    vswp    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Down steering
* ----------------------------------------------------------------------------
* cross-coupled NORs, make before break
Xidn       dn      vss     vss     vdd     vdd     dnb     sky130_fd_sc_hd__inv_1
Xrdn1      dn      dq2     vss     vss     vdd     vdd     dq1     sky130_fd_sc_hd__nor2_1
Xrdn2      dnb     dq1     vss     vss     vdd     vdd     dq2     sky130_fd_sc_hd__nor2_1
Xidq1      dq1     vss     vss     vdd     vdd     dq1b    sky130_fd_sc_hd__inv_1
Xidq2      dq2     vss     vss     vdd     vdd     dq2b    sky130_fd_sc_hd__inv_1
Xidq1c     dq1b    vss     vss     vdd     vdd     dq1c    sky130_fd_sc_hd__inv_1
Xidq2c     dq2b    vss     vss     vdd     vdd     dq2c    sky130_fd_sc_hd__inv_1
* drivers between vswn and vss, minimum size for 3 fF of gate
Xpdnvs     ngvs    dq1c    vswn    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58
Xndnvs     ngvs    dq1c    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42
Xpdndm     ngdm    dq2c    vswn    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58    ps=2.58
Xndndm     ngdm    dq2c    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
Xbpre      pre     vss     vss     vdd     vdd     prei    sky130_fd_sc_hd__buf_1
* 8/0.15 lvt, twice the master switch for twice the capacitance, so the two
* injections largely cancel in vs - vm
Xnpre      vs      prei    vpre    vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15 ad=2.32   as=2.32   pd=16.58   ps=16.58

* ----------------------------------------------------------------------------
* Follower holding the dummy node at vs
* ----------------------------------------------------------------------------
* 12/0.5 lvt pair: weak inversion at 5 uA, so the tail keeps 0.15 V at a 0.74 V input
Xnfinp     fa      vs      ft      vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.5  ad=3.48   as=3.48   pd=24.58   ps=24.58
Xnfinn     dummy   sense   ft      vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.5  ad=3.48   as=3.48   pd=24.58   ps=24.58
* tail, two bias units
Xnftail0   ft      vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
Xnftail1   ft      vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
* 8/1 mirror load
Xpfa       fa      fg      vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58   ps=16.58
Xpfb       dummy   fg      vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58   ps=16.58
* The mirror gate is driven from fa through a source follower, which lifts fa by
* one Vgs. Without it fa sits near 0.4 V at ss_cold and the pair leaves saturation
* once the input passes about 0.9 V. 4/1 lvt follower on one bias unit.
Xnfsf      vdd     fa      fg      vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    ad=1.16   as=1.16   pd=8.58    ps=8.58
Xnfsfb     fg      vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
* Cs, sixteen 125 fF units, the same unit as Cm
Xcs0       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs1       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs2       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs3       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs4       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs5       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs6       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs7       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs8       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs9       vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs10      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs11      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs12      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs13      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs14      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcs15      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
* four units on the dummy absorb the 5 fC of each pulse
Xcd0       dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcd1       dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcd2       dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcd3       dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cwvs       vs      vss     20f
Cwdummy    dummy   vss     10f
Cwps1      ps1     vss     5f
Cwns1      ns1     vss     5f
Cwibs      ibs     vss     20f
Cwgn       gn      vss     20f
Cwvswp     vswp    vss     5f
Cwvswn     vswn    vss     5f

.ends fusvern_slave_pump_core

.subckt fusvern_slave_pump vdd vss ibs vbn up dn pre vpre vs
Xcore      vdd vss ibs vbn up dn pre vpre vs dummy dummy fusvern_slave_pump_core
.ends fusvern_slave_pump
