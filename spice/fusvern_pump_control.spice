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

* vswp: on level of the up steering gates, 3/2 diodes on two bias units
Xs_pswp0     vswp    vswp    vdd     vdd     sky130_fd_pr__pfet_01v8     w=3       l=2       ad=0.87   as=0.87   pd=6.58   ps=6.58
Xs_nswp0     vswp    vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
Xs_pswp1     vswp    vswp    vdd     vdd     sky130_fd_pr__pfet_01v8     w=3       l=2       ad=0.87   as=0.87   pd=6.58   ps=6.58
Xs_nswp1     vswp    vbn     vss     vss     sky130_fd_pr__nfet_01v8     w=8       l=2       ad=2.32   as=2.32   pd=16.58  ps=16.58
* 20/20 gate decoupling, about 3 pF
Xs_pdecp     vdd     vswp    vdd     vdd     sky130_fd_pr__pfet_01v8     w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58
* vswn: on level of the down steering gates, 0.42/4.5 diodes fed 5 uA each,
* about 1.3 V so that a pfet can pull the gates up to it
Xs_pswn0     vswn    ibs     vdd     vdd     sky130_fd_pr__pfet_01v8     w=64      l=8       ad=18.56  as=18.56  pd=128.58 ps=128.58
Xs_nswn0     vswn    vswn    vss     vss     sky130_fd_pr__nfet_01v8     w=0.42    l=4.5     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xs_pswn1     vswn    ibs     vdd     vdd     sky130_fd_pr__pfet_01v8     w=64      l=8       ad=18.56  as=18.56  pd=128.58 ps=128.58
Xs_nswn1     vswn    vswn    vss     vss     sky130_fd_pr__nfet_01v8     w=0.42    l=4.5     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* 20/20 gate decoupling, about 3 pF
Xs_ndecn     vss     vswn    vss     vss     sky130_fd_pr__nfet_01v8     w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58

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
* drivers between vswn and vss, minimum size for 3 fF of gate
Xs_pdnvs     ngvs    dq1c    vswn    vdd     sky130_fd_pr__pfet_01v8     w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xs_ndnvs     ngvs    dq1c    vss     vss     sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
Xs_pdndm     ngds    dq2c    vswn    vdd     sky130_fd_pr__pfet_01v8     w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58
Xs_ndndm     ngds    dq2c    vss     vss     sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Slave precharge
* ----------------------------------------------------------------------------
Xs_bpre      pre     vss     vss     vdd     vdd     sprei   sky130_fd_sc_hd__buf_1
* 8/0.15 lvt, twice the master switch for twice the capacitance, so the two
* injections largely cancel in vs - vm
Xs_npre      vs      sprei   vpre    vss     sky130_fd_pr__nfet_01v8_lvt w=8       l=0.15    ad=2.32   as=2.32   pd=16.58  ps=16.58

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
