* ============================================================================
* fusvern_pump_control.spice  bias rails, drivers and followers of both pumps
* ============================================================================
* msense and ssense are the followers' inverting inputs, brought out so that a
* testbench can open the loops; fusvern_pumps ties them to dm and ds.
.subckt fusvern_pump_control vdd vss ibm ibs vbn charge up dn pre vpre vm vs
+ vcpm vcnm vcps vcns pgvm pgdm ngvdd ngdm pgvs pgds ngvs ngds dm ds msense ssense

* ----------------------------------------------------------------------------
* Master bias rails
* ----------------------------------------------------------------------------

* vcp: 2.5/2 diode on one bias unit sets 0.17 to 0.23 V across the units
Xm_pbias     vcpm    vcpm    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2.5     l=2       ad=0.725  as=0.725  pd=5.58   ps=5.58
Xm_nbiasp    vcpm    vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
* vcn: 32/4 copy gives 5 uA, 1/3 diode sets about 0.2 V across the sink units
Xm_pbiasn    vcnm    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=32      l=4       ad=9.28   as=9.28   pd=64.58  ps=64.58
Xm_nbias     vcnm    vcnm    vss     vss     sky130_fd_pr__nfet_01v8     w=1       l=3       ad=0.29   as=0.29   pd=2.58   ps=2.58

* vsw: on level of the steering gates, 4/2 diodes on two bias units
Xm_pbiassw0  vsw     vsw     vdd     vdd     sky130_fd_pr__pfet_01v8     w=4       l=2       ad=1.16   as=1.16   pd=8.58   ps=8.58
Xm_nbiassw0  vsw     vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
Xm_pbiassw1  vsw     vsw     vdd     vdd     sky130_fd_pr__pfet_01v8     w=4       l=2       ad=1.16   as=1.16   pd=8.58   ps=8.58
Xm_nbiassw1  vsw     vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
* 30/20 gate decoupling, about 5 pF each, absorbs the steering gate charge
Xm_pdecap0   vdd     vsw     vdd     vdd     sky130_fd_pr__pfet_01v8     w=30      l=20      ad=8.7    as=8.7    pd=60.58  ps=60.58
Xm_pdecap1   vdd     vsw     vdd     vdd     sky130_fd_pr__pfet_01v8     w=30      l=20      ad=8.7    as=8.7    pd=60.58  ps=60.58

* ----------------------------------------------------------------------------
* Master steering
* ----------------------------------------------------------------------------
* charge is ignored while pre is high
Xm_ichg      charge  vss     vss     vdd     vdd     chargeb sky130_fd_sc_hd__inv_1
Xm_gchg      chargeb pre     vss     vss     vdd     vdd     chg     sky130_fd_sc_hd__nor2_1
Xm_ichgb     chg     vss     vss     vdd     vdd     chgb    sky130_fd_sc_hd__inv_1
* Cross-coupled NORs: q1 and q2 are never high together, so one steering device
* is always on. Only inverter inputs load them, to keep short pulses whole.
Xm_rq1       chg     q2      vss     vss     vdd     vdd     q1      sky130_fd_sc_hd__nor2_1
Xm_rq2       chgb    q1      vss     vss     vdd     vdd     q2      sky130_fd_sc_hd__nor2_1
Xm_bq1a      q1      vss     vss     vdd     vdd     q1b     sky130_fd_sc_hd__inv_2
Xm_bq2a      q2      vss     vss     vdd     vdd     q2b     sky130_fd_sc_hd__inv_2
* steering gate drivers between vdd and vsw, 8/4 for 70 fF of gate
Xm_pdrvm     pgvm    q1b     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8       l=0.15    ad=2.32   as=2.32   pd=16.58  ps=16.58
Xm_ndrvm     pgvm    q1b     vsw     vss     sky130_fd_pr__nfet_01v8     w=4       l=0.15    ad=1.16   as=1.16   pd=8.58   ps=8.58
Xm_pdrdm     pgdm    q2b     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8       l=0.15    ad=2.32   as=2.32   pd=16.58  ps=16.58
Xm_ndrdm     pgdm    q2b     vsw     vss     sky130_fd_pr__nfet_01v8     w=4       l=0.15    ad=1.16   as=1.16   pd=8.58   ps=8.58
* sink switch drivers
Xm_bq1n      q1b     vss     vss     vdd     vdd     ngvdd   sky130_fd_sc_hd__buf_2
Xm_bq2n      q2b     vss     vss     vdd     vdd     ngdm    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Master precharge
* ----------------------------------------------------------------------------
Xm_bpre      pre     vss     vss     vdd     vdd     mprei   sky130_fd_sc_hd__buf_1
* 4/0.15 lvt: a standard nfet barely turns on at 0.75 V and ss_cold; 1.5 kohm
* at ss_cold and 2 to 5 mV of injection
Xm_npre      vm      mprei   vpre    vss     sky130_fd_pr__nfet_01v8_lvt w=4       l=0.15    ad=1.16   as=1.16   pd=8.58   ps=8.58
* dm is reset with vm, so one precharge clears both from any state. The
* follower's 10 uA tail slews dm down at about 14 mV/ns, and the master's
* charge follows dm - vm. 1/0.15 lvt, a quarter of the vm switch for a
* quarter of the capacitance, so both move alike when pre falls.
Xm_npred     dm      mprei   vpre    vss     sky130_fd_pr__nfet_01v8_lvt w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Master follower holding dm at vm
* ----------------------------------------------------------------------------
* 12/0.5 lvt pair: weak inversion at 5 uA, so the tail keeps 0.15 V at a 0.74 V input
Xm_nfinp     mfa     vm      mft     vss     sky130_fd_pr__nfet_01v8_lvt w=12      l=0.5     ad=3.48   as=3.48   pd=24.58  ps=24.58
Xm_nfinn     dm      msense  mft     vss     sky130_fd_pr__nfet_01v8_lvt w=12      l=0.5     ad=3.48   as=3.48   pd=24.58  ps=24.58
* tail, two bias units
Xm_nftail0   mft     vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
Xm_nftail1   mft     vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
* 8/1 mirror load
Xm_pfa       mfa     mfg     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8       l=1       ad=2.32   as=2.32   pd=16.58  ps=16.58
Xm_pfb       dm      mfg     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8       l=1       ad=2.32   as=2.32   pd=16.58  ps=16.58
* The mirror gate is driven from fa through a source follower, which lifts fa by
* one Vgs. Without it fa sits near 0.4 V at ss_cold and the pair leaves saturation
* once the input passes about 0.9 V. 4/1 lvt follower on one bias unit.
Xm_nfsf      vdd     mfa     mfg     vss     sky130_fd_pr__nfet_01v8_lvt w=4       l=1       ad=1.16   as=1.16   pd=8.58   ps=8.58
Xm_nfsfb     mfg     vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Master wire loads
* ----------------------------------------------------------------------------
Cm_wibm      ibm     vss     30f
Cm_wvsw      vsw     vss     10f

* ----------------------------------------------------------------------------
* Slave bias rails
* ----------------------------------------------------------------------------

* vcp: 2.5/2 diode on one bias unit sets 0.17 to 0.23 V across the units
Xs_pbias     vcps    vcps    vdd     vdd     sky130_fd_pr__pfet_01v8     w=2.5     l=2       ad=0.725  as=0.725  pd=5.58   ps=5.58
Xs_nbiasp    vcps    vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
* vcn: 64/8 copy gives 5 uA, 1/2 diode sets 0.17 to 0.19 V across the sink unit
Xs_pbiasn    vcns    ibs     vdd     vdd     sky130_fd_pr__pfet_01v8     w=64      l=8       ad=18.56  as=18.56  pd=128.58 ps=128.58
Xs_nbias     vcns    vcns    vss     vss     sky130_fd_pr__nfet_01v8     w=1       l=2       ad=0.29   as=0.29   pd=2.58   ps=2.58

* vswp: on level of the up steering gates. Every step pulls pgvs and pgds
* down into this rail once each, about 50 fC with the extracted wiring (10 uA
* at one step in 5 ns), and only the nfet sinks take it away, so the diodes'
* current falls by that much and the level rises. On two bias units the rail
* climbed to 0.8 V and starved the up source within ten steps; on sixteen
* (80 uA) it moves 35 to 45 mV and settles in about six steps (1 ns deck at tt).
* 24/2 diodes, eight 3/2 units each, so the level is that of one unit pair
Xs_pswp0     vswp    vswp    vdd     vdd     sky130_fd_pr__pfet_01v8     w=24      l=2       ad=6.96   as=6.96   pd=48.58  ps=48.58
Xs_pswp1     vswp    vswp    vdd     vdd     sky130_fd_pr__pfet_01v8     w=24      l=2       ad=6.96   as=6.96   pd=48.58  ps=48.58
* 64/2 sinks, eight bias units each
Xs_nswp0     vswp    vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=64      l=2       ad=18.56  as=18.56  pd=128.58 ps=128.58
Xs_nswp1     vswp    vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=64      l=2       ad=18.56  as=18.56  pd=128.58 ps=128.58
* two 20/20 gate decouplers, about 6 pF: 8 mV of ripple a step
Xs_pdecp0    vdd     vswp    vdd     vdd     sky130_fd_pr__pfet_01v8     w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58
Xs_pdecp1    vdd     vswp    vdd     vdd     sky130_fd_pr__pfet_01v8     w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58

* vswn: on level of the down steering gates. sns1 sits one steering Vgs below
* it and needs about 0.3 V for the down cascode and sink; vswn is 1.29 V at tt.
* Every step draws ngvs and ngds up out of this rail, and only the pfet
* sources feed it. A long diode (0.42/4.5) gave the level with 0.6 V of
* overdrive, so 8 uA of load moved it 45 mV and starved the down cascode; two
* wide diodes in series give the level at about 0.1 V of overdrive each, and
* the rail now moves about 20 mV when stepping starts (1 ns deck at tt).
* 512/8 sources, eight 64/8 copies of ibs each (80 uA)
Xs_pswn0     vswn    ibs     vdd     vdd     sky130_fd_pr__pfet_01v8     w=512     l=8       ad=148.48 as=148.48 pd=1024.58 ps=1024.58
Xs_pswn1     vswn    ibs     vdd     vdd     sky130_fd_pr__pfet_01v8     w=512     l=8       ad=148.48 as=148.48 pd=1024.58 ps=1024.58
* 80/1 lvt diode over an 80/1 diode
Xs_nswn0     vswn    vswn    vswnm   vss     sky130_fd_pr__nfet_01v8_lvt w=80      l=1       ad=23.2   as=23.2   pd=160.58  ps=160.58
Xs_nswn1     vswnm   vswnm   vss     vss     sky130_fd_pr__nfet_01v8     w=80      l=1       ad=23.2   as=23.2   pd=160.58  ps=160.58
* two 20/20 gate decouplers, about 6 pF
Xs_ndecn0    vss     vswn    vss     vss     sky130_fd_pr__nfet_01v8     w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58
Xs_ndecn1    vss     vswn    vss     vss     sky130_fd_pr__nfet_01v8     w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58

* Cascode rails: each step couples the steering gates' swing into vcps and
* vcns, and a diode on one bias unit recovers only one way, so the rail
* creeps. 12/10 gate decouplers, about 1 pF each, hold the kick near 15 mV.
Xs_pdecc     vdd     vcps    vdd     vdd     sky130_fd_pr__pfet_01v8     w=12      l=10      ad=3.48   as=3.48   pd=24.58  ps=24.58
Xs_ndecc     vss     vcns    vss     vss     sky130_fd_pr__nfet_01v8     w=12      l=10      ad=3.48   as=3.48   pd=24.58  ps=24.58

* ----------------------------------------------------------------------------
* Slave up steering
* ----------------------------------------------------------------------------
* cross-coupled NORs, make before break
Xs_iup       up      vss     vss     vdd     vdd     upb     sky130_fd_sc_hd__inv_1
Xs_rup1      up      uq2     vss     vss     vdd     vdd     uq1     sky130_fd_sc_hd__nor2_1
Xs_rup2      upb     uq1     vss     vss     vdd     vdd     uq2     sky130_fd_sc_hd__nor2_1
Xs_iuq1      uq1     vss     vss     vdd     vdd     uq1b    sky130_fd_sc_hd__inv_1
Xs_iuq2      uq2     vss     vss     vdd     vdd     uq2b    sky130_fd_sc_hd__inv_1
* drivers between vdd and vswp, minimum size for 8 fF of gate
Xs_pdrvs     pgvs    uq1b    vdd     vdd     sky130_fd_pr__pfet_01v8     w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xs_ndrvs     pgvs    uq1b    vswp    vss     sky130_fd_pr__nfet_01v8     w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xs_pdrdm     pgds    uq2b    vdd     vdd     sky130_fd_pr__pfet_01v8     w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xs_ndrdm     pgds    uq2b    vswp    vss     sky130_fd_pr__nfet_01v8     w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Slave down steering
* ----------------------------------------------------------------------------
* cross-coupled NORs, make before break
Xs_idn       dn      vss     vss     vdd     vdd     dnb     sky130_fd_sc_hd__inv_1
Xs_rdn1      dn      dq2     vss     vss     vdd     vdd     dq1     sky130_fd_sc_hd__nor2_1
Xs_rdn2      dnb     dq1     vss     vss     vdd     vdd     dq2     sky130_fd_sc_hd__nor2_1
Xs_idq1      dq1     vss     vss     vdd     vdd     dq1b    sky130_fd_sc_hd__inv_1
Xs_idq2      dq2     vss     vss     vdd     vdd     dq2b    sky130_fd_sc_hd__inv_1
Xs_idq1c     dq1b    vss     vss     vdd     vdd     dq1c    sky130_fd_sc_hd__inv_1
Xs_idq2c     dq2b    vss     vss     vdd     vdd     dq2c    sky130_fd_sc_hd__inv_1
* drivers between vswn and vss, 4/0.15 and 1.68/0.15 for 18 fF of gate and
* wire: minimum devices on the extracted wiring swung ngvs and ngds only
* partly in a 0.2 ns down pulse, so T2 shrank from 0.20 to 0.08 ns at the gates
Xs_pdnvs     ngvs    dq1c    vswn    vdd     sky130_fd_pr__pfet_01v8     w=4       l=0.15    ad=1.16   as=1.16   pd=8.58   ps=8.58
Xs_ndnvs     ngvs    dq1c    vss     vss     sky130_fd_pr__nfet_01v8     w=1.68    l=0.15    ad=0.4872 as=0.4872 pd=3.74   ps=3.74
Xs_pdndm     ngds    dq2c    vswn    vdd     sky130_fd_pr__pfet_01v8     w=4       l=0.15    ad=1.16   as=1.16   pd=8.58   ps=8.58
Xs_ndndm     ngds    dq2c    vss     vss     sky130_fd_pr__nfet_01v8     w=1.68    l=0.15    ad=0.4872 as=0.4872 pd=3.74   ps=3.74

* ----------------------------------------------------------------------------
* Slave precharge
* ----------------------------------------------------------------------------
Xs_bpre      pre     vss     vss     vdd     vdd     sprei   sky130_fd_sc_hd__buf_1
* 8/0.15 lvt, twice the master switch for twice the capacitance, so the two
* injections largely cancel in vs - vm
Xs_npre      vs      sprei   vpre    vss     sky130_fd_pr__nfet_01v8_lvt w=8       l=0.15    ad=2.32   as=2.32   pd=16.58  ps=16.58
* ds is reset with vs, as dm with vm. 2/0.15 lvt, a quarter of the vs
* switch for a quarter of the capacitance.
Xs_npred     ds      sprei   vpre    vss     sky130_fd_pr__nfet_01v8_lvt w=2       l=0.15    ad=0.58   as=0.58   pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Slave follower holding ds at vs
* ----------------------------------------------------------------------------
* 12/0.5 lvt pair: weak inversion at 5 uA, so the tail keeps 0.15 V at a 0.74 V input
Xs_nfinp     sfa     vs      sft     vss     sky130_fd_pr__nfet_01v8_lvt w=12      l=0.5     ad=3.48   as=3.48   pd=24.58  ps=24.58
Xs_nfinn     ds      ssense  sft     vss     sky130_fd_pr__nfet_01v8_lvt w=12      l=0.5     ad=3.48   as=3.48   pd=24.58  ps=24.58
* tail, two bias units
Xs_nftail0   sft     vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
Xs_nftail1   sft     vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
* 8/1 mirror load
Xs_pfa       sfa     sfg     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8       l=1       ad=2.32   as=2.32   pd=16.58  ps=16.58
Xs_pfb       ds      sfg     vdd     vdd     sky130_fd_pr__pfet_01v8     w=8       l=1       ad=2.32   as=2.32   pd=16.58  ps=16.58
* The mirror gate is driven from fa through a source follower, which lifts fa by
* one Vgs. Without it fa sits near 0.4 V at ss_cold and the pair leaves saturation
* once the input passes about 0.9 V. 4/1 lvt follower on one bias unit.
Xs_nfsf      vdd     sfa     sfg     vss     sky130_fd_pr__nfet_01v8_lvt w=4       l=1       ad=1.16   as=1.16   pd=8.58   ps=8.58
Xs_nfsfb     sfg     vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Slave wire loads
* ----------------------------------------------------------------------------
Cs_wibs      ibs     vss     20f
Cs_wvswp     vswp    vss     5f
Cs_wvswn     vswn    vss     5f

.ends fusvern_pump_control
