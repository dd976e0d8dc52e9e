* ============================================================================
* fusvern_pulse_gen.spice  clock edge to down and up pulses
* ============================================================================

.subckt fusvern_pulse_gen vdd vss vbn vbp clk pulse_en up dn tick stepping

* ----------------------------------------------------------------------------
* Ramp bias
* ----------------------------------------------------------------------------

* 8/2: one vbp unit, 5 uA into the ramp diode
Xbias_source   ramp_bias vbp       vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
* 0.93/1: Vov 0.25 V at 5 uA, small drain for the switched copies. The
* 7 % narrower diode gives each 1/1 copy 5.3 uA, which trims T1 - T2 so the
* whole converter's LSB is 25 ps at tt with the pumps' parasitic loads.
Xbias_diode    ramp_bias ramp_bias vss vss sky130_fd_pr__nfet_01v8 w=0.93 l=1    ad=0.2697 as=0.2697 pd=2.44  ps=2.44
* 20/5: about 0.8 pF of gate. Holds ramp_bias when the ramp switches
* turn on, since the copies kick their gates through Cgd.
Xbias_bypass   vss       ramp_bias vss vss sky130_fd_pr__nfet_01v8 w=20   l=5    ad=5.8    as=5.8    pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Edge detector and tick
* ----------------------------------------------------------------------------

Xclk_delay     clk              vss vss vdd vdd clk_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
Xedge          clk clk_delayed  vss vss vdd vdd edge        sky130_fd_sc_hd__xor2_1
Xtick          edge             vss vss vdd vdd tick        sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Run latch, set by the edge and cleared by the end of the up window
* ----------------------------------------------------------------------------

Xrun_set       edge   run        vss vss vdd vdd run_n sky130_fd_sc_hd__nor2_1
Xrun_clear     up_end run_n      vss vss vdd vdd run   sky130_fd_sc_hd__nor2_1

* Two inverters, like the gap, so both ramp cells start from equal edges
Xstart_a       run      vss vss vdd vdd run_mid    sky130_fd_sc_hd__inv_1
Xstart_b       run_mid  vss vss vdd vdd down_start sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Down window ramp (T2)
* ----------------------------------------------------------------------------

* The share capacitor sits at vss while idle and joins the ramp node when
* the window starts, so this ramp begins lower than the up ramp with the
* same slope. T1 - T2 is then set by the share capacitor, vdd and the
* copy current, and the detector delay cancels between the two cells.

* 1/0.15: precharge and switch, a few ohms against the ramp
Xdown_pre      down_ramp  down_start   vdd         vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_switch   down_ramp  down_start   down_sink   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 1/1 copies of the ramp diode, 8 x 5 uA
Xdown_copy0    down_sink  ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_copy1    down_sink  ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_copy2    down_sink  ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_copy3    down_sink  ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_copy4    down_sink  ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_copy5    down_sink  ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_copy6    down_sink  ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_copy7    down_sink  ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
* 1.78/1.78 MIM, 7.6 fF: sets the ramp slope with the parasitics
Xdown_cap      down_ramp  vss          sky130_fd_pr__cap_mim_m3_1 w=1.78  l=1.78
* 1.216/1.216 MIM, 3.7 fF: sets T1 - T2
Xdown_share_c  down_share vss          sky130_fd_pr__cap_mim_m3_1 w=1.216 l=1.216
Xdown_in_n     down_start vss vss vdd vdd down_in_n sky130_fd_sc_hd__inv_1
* 1/0.15: transmission gate, settles the charge sharing in tens of ps
Xdown_pass_n   down_ramp  down_start   down_share  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdown_pass_p   down_ramp  down_in_n    down_share  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 0.42/0.15: share reset, minimum size
Xdown_reset    down_share down_in_n    vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xdown_detect   down_ramp  vss vss vdd vdd down_end   sky130_fd_sc_hd__inv_1
Xdown_end_inv  down_end   vss vss vdd vdd down_end_n sky130_fd_sc_hd__inv_1
Cdown_ramp     down_ramp  vss 2f
Cdown_share    down_share vss 2f

* ----------------------------------------------------------------------------
* Gap between the windows
* ----------------------------------------------------------------------------

Xgap_a         down_end   vss vss vdd vdd gap_mid  sky130_fd_sc_hd__inv_1
Xgap_b         gap_mid    vss vss vdd vdd up_start sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Up window ramp (T1)
* ----------------------------------------------------------------------------

* Same cell as the down ramp, except that the share capacitor is held at
* vdd while idle, so the ramp starts at vdd.

* 1/0.15: precharge and switch, as in the down cell
Xup_pre        up_ramp    up_start     vdd         vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_switch     up_ramp    up_start     up_sink     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_copy0      up_sink    ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_copy1      up_sink    ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_copy2      up_sink    ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_copy3      up_sink    ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_copy4      up_sink    ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_copy5      up_sink    ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_copy6      up_sink    ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_copy7      up_sink    ramp_bias    vss         vss sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_cap        up_ramp    vss          sky130_fd_pr__cap_mim_m3_1 w=1.78  l=1.78
Xup_share_c    up_share   vss          sky130_fd_pr__cap_mim_m3_1 w=1.216 l=1.216
Xup_in_n       up_start   vss vss vdd vdd up_in_n sky130_fd_sc_hd__inv_1
Xup_pass_n     up_ramp    up_start     up_share    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xup_pass_p     up_ramp    up_in_n      up_share    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 0.42/0.15: share precharge to vdd, minimum size
Xup_reset      up_share   up_start     vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xup_detect     up_ramp    vss vss vdd vdd up_end   sky130_fd_sc_hd__inv_1
Xup_end_inv    up_end     vss vss vdd vdd up_end_n sky130_fd_sc_hd__inv_1
Cup_ramp       up_ramp    vss 2f
Cup_share      up_share   vss 2f

* ----------------------------------------------------------------------------
* Gated outputs
* ----------------------------------------------------------------------------

* Both outputs use the same gates and pins, so their edge skews cancel in
* T1 - T2.
Xdn_gate       down_start down_end_n stepping vss vss vdd vdd dn_n sky130_fd_sc_hd__nand3_1
Xdn_drive      dn_n     vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
Xup_gate       up_start   up_end_n   stepping vss vss vdd vdd up_n sky130_fd_sc_hd__nand3_1
Xup_drive      up_n     vss vss vdd vdd up sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Enable retiming
* ----------------------------------------------------------------------------

* Clocked by the end of the up window, so stepping changes only after the
* up pulse has ended and a step is whole or absent.
Xretime        up_end pulse_en vss vss vdd vdd stepping sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Crun           run       vss 2f
Cdown_start    down_start vss 3f
Cup_start      up_start  vss 3f
Cup_end        up_end    vss 3f
Cstepping      stepping  vss 5f
Cedge          edge      vss 2f

.ends fusvern_pulse_gen
