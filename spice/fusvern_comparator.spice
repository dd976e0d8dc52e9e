* ============================================================================
* fusvern_comparator.spice  two-stage comparator with lvt input pair
* ============================================================================

.subckt fusvern_comparator vdd vss vbn vbp inp inn out

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* inn drives the diode side, whose drain hardly moves, so little charge is
* kicked back into the 1 pF node on inn.

* 20/0.5 lvt: Vgs 0.63 V at 30 uA at ss_cold, tail 0.11 V at 0.74 V in
Xin_p          first_out  inp        first_tail vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58
Xin_n          first_ref  inn        first_tail vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58

* Each input also drives the gate of a pair copy whose source and drain sit
* on vdd, so that copy never inverts. The copies are drawn beside the pair
* with their gates swapped, so near balance each input sees one conducting
* and one cut-off gate at every common mode.

* 20/0.5 lvt: same gate as the pair, held off
Xdummy_p       vdd        inn        vdd        vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58
Xdummy_n       vdd        inp        vdd        vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.5  ad=5.8    as=5.8    pd=40.58 ps=40.58

* 8/2 vbn units, 12 x 5 uA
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

* The load gates are driven by lvt followers from the drains. A plain
* diode would put the drains at vdd - |Vgs,p|, about 0.5 V at ss_cold and
* below the common source at 1.26 V in; the follower lifts them by one Vgs.
* Three of the four output-side loads mirror the diode side and one
* follows its own drain, which holds the first-stage gain near 10 and its
* time constant near 0.5 ns.

* 1.5/0.5: 7.5 uA each, |Vgs| 1.3 V at ss_cold, small drain and gate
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

* The pfets of both halves copy the load units, one half on shift_out and
* one on shift_ref, and an nfet mirror compares them. The stage then trips
* where first_out equals first_ref whatever the tail current, which drops
* at the lowest common mode, where the tail has about 0.11 V.

* 1.5/0.5 load copies, 7.5 uA each at balance
Xgain0         out        shift_out  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xgain1         out        shift_out  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xgain2         out        shift_out  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xgain3         out        shift_out  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xgain_ref0     second_ref shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xgain_ref1     second_ref shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xgain_ref2     second_ref shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
Xgain_ref3     second_ref shift_ref  vdd        vdd sky130_fd_pr__pfet_01v8     w=1.5 l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58
* 2/1: Vov near 0.2 V at 15 uA, small drain on out
Xmirror_ref0   second_ref second_ref vss        vss sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
Xmirror_ref1   second_ref second_ref vss        vss sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
Xmirror_out0   out        second_ref vss        vss sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
Xmirror_out1   out        second_ref vss        vss sky130_fd_pr__nfet_01v8     w=2   l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cfirst_out     first_out   vss 3f
Cfirst_ref     first_ref   vss 3f

.ends fusvern_comparator
