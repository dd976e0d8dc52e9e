* ============================================================================
* fusvern_comparator.spice  continuous-time comparator with lvt input pair
* ============================================================================

.subckt fusvern_comparator vdd vss vbn vbp inp inn out

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* inn drives the diode side, whose drain hardly moves, so little charge is
* kicked back into the 1 pF node on inn.

* 20/0.5 lvt: Vgs 0.60 V at 40 uA at ss_cold, tail keeps 0.12 V at 0.74 V in
Xin_p          first_out  inp        first_tail vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58
Xin_n          first_ref  inn        first_tail vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58
* 8/2 vbn units, 16 x 5 uA
Xtail0         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail1         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail2         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail3         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail4         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail5         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail6         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail7         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail8         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail9         first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail10        first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail11        first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail12        first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail13        first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail14        first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail15        first_tail vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58

* The load gates are driven by lvt followers from the drains. A plain
* diode would put the drains at vdd - |Vgs,p|, about 0.5 V at ss_cold and
* below the common source at 1.26 V in; the follower lifts them by one Vgs.
* Three of the four output-side loads mirror the diode side and one
* follows its own drain, which holds the first-stage gain near 10 and its
* time constant near 0.5 ns.

* 1.5/0.5: 10 uA each, |Vgs| 1.3 V at ss_cold, small drain and gate
Xload_ref0     first_ref  shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xload_ref1     first_ref  shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xload_ref2     first_ref  shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xload_ref3     first_ref  shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xload_out0     first_out  shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xload_out1     first_out  shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xload_out2     first_out  shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xload_self     first_out  shift_out  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58

* 4/0.5 lvt followers at 10 uA
Xshift_ref     vdd        first_ref  shift_ref  vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
Xshift_out     vdd        first_out  shift_out  vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
* 8/2 vbn units, 2 x 5 uA each
Xshift_ref_i0  shift_ref  vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xshift_ref_i1  shift_ref  vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xshift_out_i0  shift_out  vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xshift_out_i1  shift_out  vbn        vss        vss sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* 8/2 vbp units, 4 x 5 uA
Xtail2_0       second_tail vbp       vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail2_1       second_tail vbp       vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail2_2       second_tail vbp       vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail2_3       second_tail vbp       vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
* 4/0.25: weak inversion at 10 uA for gm, small gate on the followers
Xpair2_ref     second_ref shift_out  second_tail vdd sky130_fd_pr__pfet_01v8    w=4   l=0.25 ad=1.16   as=1.16   pd=8.58  ps=8.58
Xpair2_out     second_out shift_ref  second_tail vdd sky130_fd_pr__pfet_01v8    w=4   l=0.25 ad=1.16   as=1.16   pd=8.58  ps=8.58
* 0.42/1: strong inversion at 2.5 uA, gain gm,p / gm,n near 5 with one self unit
Xload2_ref0    second_ref second_ref vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload2_ref1    second_ref second_ref vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload2_ref2    second_ref second_ref vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload2_ref3    second_ref second_ref vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload2_out0    second_out second_ref vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload2_out1    second_out second_ref vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload2_out2    second_out second_ref vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload2_self    second_out second_out vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Third stage
* ----------------------------------------------------------------------------

* 0.42/0.3 copies, balanced against each other only
Xcopy3_out     third_out  second_out vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xcopy3_ref     third_ref  second_ref vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* 0.42/0.5: split load as in the second stage
Xload3_ref0    third_ref  third_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload3_ref1    third_ref  third_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload3_ref2    third_ref  third_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload3_ref3    third_ref  third_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload3_out0    third_out  third_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload3_out1    third_out  third_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload3_out2    third_out  third_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xload3_self    third_out  third_out  vdd        vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Fourth stage
* ----------------------------------------------------------------------------

* The tail bounds the current that the clamp must carry while the output
* is low. At ss_cold the pair sources sit within 0.05 V of vdd and the tail
* units run in triode, so this stage carries less than 20 uA there. Wider
* pair devices restore the headroom but added 0.5 ns of decision delay at
* ss_cold, so the narrow pair was kept.

* 8/2 vbp units, 4 x 5 uA
Xtail4_0       fourth_tail vbp       vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail4_1       fourth_tail vbp       vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail4_2       fourth_tail vbp       vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
Xtail4_3       fourth_tail vbp       vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
* 2/0.3: moderate inversion at 10 uA, small drain on the output
Xpair4_out     fourth_out third_ref  fourth_tail vdd sky130_fd_pr__pfet_01v8    w=2   l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
Xpair4_ref     fourth_mirror third_out fourth_tail vdd sky130_fd_pr__pfet_01v8  w=2   l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58
* 0.42/0.3 mirror
Xmirror4_ref   fourth_mirror fourth_mirror vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xmirror4_out   fourth_out fourth_mirror vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Clamp and detector
* ----------------------------------------------------------------------------

* While the output is low, the clamp follower holds fourth_out a few
* tenths of a volt under the detector threshold instead of at vss, so a
* decision only has to slew that far. The reference stack and the clamp
* are lvt like the detector, so the gap tracks over corners.

* 8/2 vbp unit, 5 uA through the reference stack
Xclamp_source  clamp_gate vbp        vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58
* 8/0.35 lvt: low Vgs, sets the clamp level under the detector threshold
Xclamp_upper   clamp_gate clamp_gate clamp_mid  vss sky130_fd_pr__nfet_01v8_lvt w=8   l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
* 1/0.35 lvt: replica of the detector at 5 uA
Xclamp_lower   clamp_mid  clamp_mid  vss        vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 1/0.35 lvt: carries up to the 20 uA fourth-stage tail
Xclamp         vdd        clamp_gate fourth_out vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 1/0.35 lvt against one 5 uA vbp unit
Xdetect        detect_out fourth_out vss        vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xdetect_load   detect_out vbp        vdd        vdd sky130_fd_pr__pfet_01v8     w=8   l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58

Xout           detect_out vss vss vdd vdd out sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cfirst_out     first_out   vss 3f
Cfirst_ref     first_ref   vss 3f
Csecond_out    second_out  vss 3f
Csecond_ref    second_ref  vss 3f
Cthird_out     third_out   vss 3f
Cthird_ref     third_ref   vss 3f
Cfourth_out    fourth_out  vss 3f
Cdetect_out    detect_out  vss 3f

.ends fusvern_comparator
