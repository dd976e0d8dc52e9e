* ============================================================================
* fusvern_pump_array.spice  matched units of both pumps, drawn
* ============================================================================
* The steering pairs and their tail nodes (mps1, mns1, sps1, sns1) stay in this
* cell so that extraction sees them. Every bias rail and driver is in
* fusvern_pump_control.
.subckt fusvern_pump_array vdd vss ibm ibs vcpm vcnm vcps vcns
+ pgvm pgdm ngvdd ngdm pgvs pgds ngvs ngds vm dm vs ds

* ----------------------------------------------------------------------------
* Master reference and sink copy
* ----------------------------------------------------------------------------
* 80/4 unit: 12.5 uA at Vdsat 0.11 V (ss_cold), the same for every source unit
Xm_pref     mpr0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_pcref    ibm     vcpm    mpr0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pcopy    mpc0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_pccopy   mgn     vcpm    mpc0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
* 16/1 cascode and 30/4 unit, same current density as the sink units
Xm_nccopy   mgn     vcnm    mnr0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_nref     mnr0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58

* ----------------------------------------------------------------------------
* Master source, eight units
* ----------------------------------------------------------------------------
Xm_psrc0    mps0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_psrc1    mps0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_psrc2    mps0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_psrc3    mps0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_psrc4    mps0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_psrc5    mps0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_psrc6    mps0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
Xm_psrc7    mps0    ibm     vdd     vdd     sky130_fd_pr__pfet_01v8     w=80    l=4    ad=23.2   as=23.2   pd=160.58  ps=160.58
* 40/1 cascodes, gate on vcpm
Xm_pcsrc0   mps1    vcpm    mps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pcsrc1   mps1    vcpm    mps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pcsrc2   mps1    vcpm    mps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pcsrc3   mps1    vcpm    mps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pcsrc4   mps1    vcpm    mps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pcsrc5   mps1    vcpm    mps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pcsrc6   mps1    vcpm    mps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pcsrc7   mps1    vcpm    mps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
* The steering pair is a second cascode: its on gate sits at vsw, not at vss,
* so mps1 stays put while vm ramps. 40/0.15 keeps 0.11 V of Vds at vm 1.26 V
* (ss_cold) with a small gate.
Xm_pstvm    vm      pgvm    mps1    vdd     sky130_fd_pr__pfet_01v8     w=40    l=0.15 ad=11.6   as=11.6   pd=80.58   ps=80.58
Xm_pstdm    dm      pgdm    mps1    vdd     sky130_fd_pr__pfet_01v8     w=40    l=0.15 ad=11.6   as=11.6   pd=80.58   ps=80.58

* ----------------------------------------------------------------------------
* Master sink, eight units
* ----------------------------------------------------------------------------
Xm_nsnk0    mns0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xm_nsnk1    mns0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xm_nsnk2    mns0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xm_nsnk3    mns0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xm_nsnk4    mns0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xm_nsnk5    mns0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xm_nsnk6    mns0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
Xm_nsnk7    mns0    mgn     vss     vss     sky130_fd_pr__nfet_01v8     w=30    l=4    ad=8.7    as=8.7    pd=60.58   ps=60.58
* 16/1 cascodes, gate on vcnm
Xm_ncsnk0   mns1    vcnm    mns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_ncsnk1   mns1    vcnm    mns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_ncsnk2   mns1    vcnm    mns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_ncsnk3   mns1    vcnm    mns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_ncsnk4   mns1    vcnm    mns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_ncsnk5   mns1    vcnm    mns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_ncsnk6   mns1    vcnm    mns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_ncsnk7   mns1    vcnm    mns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
* 16/0.15 switches: the sink draws from vdd while charging, from dm otherwise
Xm_nswvdd   vdd     ngvdd   mns1    vss     sky130_fd_pr__nfet_01v8     w=16    l=0.15 ad=4.64   as=4.64   pd=32.58   ps=32.58
Xm_nswdm    dm      ngdm    mns1    vss     sky130_fd_pr__nfet_01v8     w=16    l=0.15 ad=4.64   as=4.64   pd=32.58   ps=32.58

* ----------------------------------------------------------------------------
* Slave reference and down copy
* ----------------------------------------------------------------------------
* 160/8 unit: long L for up against down matching, Vdsat 0.11 V
Xs_pref     spr0    ibs     vdd     vdd     sky130_fd_pr__pfet_01v8     w=160   l=8    ad=46.4   as=46.4   pd=320.58  ps=320.58
Xs_pcref    ibs     vcps    spr0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
Xs_pcopy    spc0    ibs     vdd     vdd     sky130_fd_pr__pfet_01v8     w=160   l=8    ad=46.4   as=46.4   pd=320.58  ps=320.58
Xs_pccopy   sgn     vcps    spc0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
* 60/8 unit for matching, 16/1 cascode
Xs_nccopy   sgn     vcns    snr0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
Xs_nref     snr0    sgn     vss     vss     sky130_fd_pr__nfet_01v8     w=60    l=8    ad=17.4   as=17.4   pd=120.58  ps=120.58

* ----------------------------------------------------------------------------
* Slave up source and down sink
* ----------------------------------------------------------------------------
Xs_pup      sps0    ibs     vdd     vdd     sky130_fd_pr__pfet_01v8     w=160   l=8    ad=46.4   as=46.4   pd=320.58  ps=320.58
Xs_pcup     sps1    vcps    sps0    vdd     sky130_fd_pr__pfet_01v8     w=40    l=1    ad=11.6   as=11.6   pd=80.58   ps=80.58
* up steering pair, on gate at vswp, so sps1 does not follow vs
Xs_pstvs    vs      pgvs    sps1    vdd     sky130_fd_pr__pfet_01v8     w=5     l=0.15 ad=1.45   as=1.45   pd=10.58   ps=10.58
Xs_pstdm    ds      pgds    sps1    vdd     sky130_fd_pr__pfet_01v8     w=5     l=0.15 ad=1.45   as=1.45   pd=10.58   ps=10.58
Xs_ndn      sns0    sgn     vss     vss     sky130_fd_pr__nfet_01v8     w=60    l=8    ad=17.4   as=17.4   pd=120.58  ps=120.58
Xs_ncdn     sns1    vcns    sns0    vss     sky130_fd_pr__nfet_01v8     w=16    l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58
* down steering pair, on gate at vswn
Xs_nstvs    vs      ngvs    sns1    vss     sky130_fd_pr__nfet_01v8     w=0.6   l=0.5  ad=0.174  as=0.174  pd=1.78    ps=1.78
Xs_nstdm    ds      ngds    sns1    vss     sky130_fd_pr__nfet_01v8     w=0.6   l=0.5  ad=0.174  as=0.174  pd=1.78    ps=1.78

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
* Cm, eight 125 fF units (7.76 um square at 2 fF/um2)
Xm_cm0      vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xm_cm1      vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xm_cm2      vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xm_cm3      vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xm_cm4      vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xm_cm5      vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xm_cm6      vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xm_cm7      vm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
* two units on dm set the master follower's dominant pole
Xm_cd0      dm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xm_cd1      dm      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
* Cs, sixteen units of the same size
Xs_cs0      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs1      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs2      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs3      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs4      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs5      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs6      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs7      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs8      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs9      vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs10     vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs11     vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs12     vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs13     vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs14     vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cs15     vs      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
* four units on ds absorb the charge of each pulse
Xs_cd0      ds      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cd1      ds      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cd2      ds      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xs_cd3      ds      vss     sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

.ends fusvern_pump_array
