* ============================================================================
* fusvern_master_pump.spice   steered 100 uA master pump with follower
* ============================================================================
* The follower's inverting input is brought out as sense so that a testbench can
* open the loop; fusvern_master_pump below ties it to the dummy node.
.subckt fusvern_master_pump_core vdd vss ibm vbn charge pre vpre vm dummy sense

* ----------------------------------------------------------------------------
* Reference and bias
* ----------------------------------------------------------------------------
* 80/4 unit: 12.5 uA at Vdsat 0.11 V (ss_cold), the same for every unit below
Xpref      pr0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
* 40/1 cascode, weak inversion; the ibm node closes the wide-swing loop
Xpcref     ibm     vcp     pr0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58

* copy into the sink diode
Xpcopy     pc0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xpccopy    gn      vcp     pc0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
* 16/1 cascode and 30/4 unit, same current density as the sink units
Xnccopy    gn      vcn     nr0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xnref      nr0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58

* vcp: 2.5/2 diode on one bias unit sets 0.17 to 0.23 V across the units
Xpbias     vcp     vcp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=2.5   l=2    ad=0.725  as=0.725  pd=5.58    ps=5.58
Xnbiasp    vcp     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
* vcn: 32/4 copy gives 5 uA, 1/3 diode sets about 0.2 V across the sink units
Xpbiasn    vcn     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=32    l=4    ad=9.28   as=9.28   pd=64.58   ps=64.58
Xnbias     vcn     vcn     vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=3    ad=0.29   as=0.29   pd=2.58    ps=2.58

* vsw: on level of the steering gates, 4/2 diodes on two bias units
Xpbiassw0  vsw     vsw     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
Xnbiassw0  vsw     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
Xpbiassw1  vsw     vsw     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58
Xnbiassw1  vsw     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
* 30/20 gate decoupling, about 5 pF each, absorbs the steering gate charge
Xpdecap0   vdd     vsw     vdd     vdd  sky130_fd_pr__pfet_01v8     w=30    l=20   ad=8.7    as=8.7    pd=60.58   ps=60.58
Xpdecap1   vdd     vsw     vdd     vdd  sky130_fd_pr__pfet_01v8     w=30    l=20   ad=8.7    as=8.7    pd=60.58   ps=60.58

* ----------------------------------------------------------------------------
* Source, eight units
* ----------------------------------------------------------------------------
* 80/4 units, matched to pref
Xpsrc0     ps0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xpsrc1     ps0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xpsrc2     ps0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xpsrc3     ps0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xpsrc4     ps0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xpsrc5     ps0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xpsrc6     ps0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xpsrc7     ps0     ibm     vdd     vdd  sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
* 40/1 cascodes, gate on vcp
Xpcsrc0    ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xpcsrc1    ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xpcsrc2    ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xpcsrc3    ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xpcsrc4    ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xpcsrc5    ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xpcsrc6    ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xpcsrc7    ps1     vcp     ps0     vdd  sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
* The steering pair is a second cascode: its on gate sits at vsw, not at vss,
* so ps1 stays put while vm ramps and no charge is lost to ps1. 40/0.15 keeps
* 0.11 V of Vds at vm 1.26 V (ss_cold) with a small gate.
Xpstvm     vm      pgvm    ps1     vdd  sky130_fd_pr__pfet_01v8     w=40    l=0.15 ad=11.6   as=11.6   pd=80.58   ps=80.58
Xpstdm     dummy   pgdm    ps1     vdd  sky130_fd_pr__pfet_01v8     w=40    l=0.15 ad=11.6   as=11.6   pd=80.58   ps=80.58

* ----------------------------------------------------------------------------
* Sink, eight units
* ----------------------------------------------------------------------------
* 30/4 units, matched to nref
Xnsnk0     ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xnsnk1     ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xnsnk2     ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xnsnk3     ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xnsnk4     ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xnsnk5     ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xnsnk6     ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xnsnk7     ns0     gn      vss     vss  sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
* 16/1 cascodes, gate on vcn
Xncsnk0    ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xncsnk1    ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xncsnk2    ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xncsnk3    ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xncsnk4    ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xncsnk5    ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xncsnk6    ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xncsnk7    ns1     vcn     ns0     vss  sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
* 16/0.15 switches: the sink draws from vdd while charging, from the dummy otherwise
Xnswvdd    vdd     ngvdd   ns1     vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 ad=4.64   as=4.64   pd=32.58   ps=32.58
Xnswdm     dummy   ngdm    ns1     vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 ad=4.64   as=4.64   pd=32.58   ps=32.58

* ----------------------------------------------------------------------------
* Steering logic
* ----------------------------------------------------------------------------
* charge is ignored while pre is high
Xichg      charge  vss     vss     vdd     vdd     chargeb sky130_fd_sc_hd__inv_1
Xgchg      chargeb pre     vss     vss     vdd     vdd     chg     sky130_fd_sc_hd__nor2_1
Xichgb     chg     vss     vss     vdd     vdd     chgb    sky130_fd_sc_hd__inv_1
* Cross-coupled NORs: q1 and q2 are never high together, so one steering device
* is always on. Only inverter inputs load them, to keep short pulses whole.
Xrq1       chg     q2      vss     vss     vdd     vdd     q1      sky130_fd_sc_hd__nor2_1
Xrq2       chgb    q1      vss     vss     vdd     vdd     q2      sky130_fd_sc_hd__nor2_1
Xbq1a      q1      vss     vss     vdd     vdd     q1b     sky130_fd_sc_hd__inv_2
Xbq2a      q2      vss     vss     vdd     vdd     q2b     sky130_fd_sc_hd__inv_2
* steering gate drivers between vdd and vsw, 8/4 for 70 fF of gate
Xpdrvm     pgvm    q1b     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58   ps=16.58
Xndrvm     pgvm    q1b     vsw     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58    ps=8.58
Xpdrdm     pgdm    q2b     vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58   ps=16.58
Xndrdm     pgdm    q2b     vsw     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58    ps=8.58
* sink switch drivers
Xbq1n      q1b     vss     vss     vdd     vdd     ngvdd   sky130_fd_sc_hd__buf_2
Xbq2n      q2b     vss     vss     vdd     vdd     ngdm    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
Xbpre      pre     vss     vss     vdd     vdd     prei    sky130_fd_sc_hd__buf_1
* 4/0.15 lvt: a standard nfet barely turns on at 0.75 V and ss_cold; 1.5 kohm
* at ss_cold and 2 to 5 mV of injection
Xnpre      vm      prei    vpre    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Follower holding the dummy node at vm
* ----------------------------------------------------------------------------
* 12/0.5 lvt pair: weak inversion at 5 uA, so the tail keeps 0.15 V at a 0.74 V input
Xnfinp     fa      vm      ft      vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.5  ad=3.48   as=3.48   pd=24.58   ps=24.58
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
* Cm, eight 125 fF units (7.76 um square at 2 fF/um2)
Xcm0       vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcm1       vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcm2       vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcm3       vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcm4       vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcm5       vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcm6       vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcm7       vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
* two units on the dummy set the follower's dominant pole
Xcd0       dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xcd1       dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cwvm       vm      vss     20f
Cwdummy    dummy   vss     20f
Cwps1      ps1     vss     10f
Cwns1      ns1     vss     10f
Cwibm      ibm     vss     30f
Cwgn       gn      vss     30f
Cwvsw      vsw     vss     10f

.ends fusvern_master_pump_core

.subckt fusvern_master_pump vdd vss ibm vbn charge pre vpre vm
Xcore      vdd vss ibm vbn charge pre vpre vm dummy dummy fusvern_master_pump_core
.ends fusvern_master_pump
