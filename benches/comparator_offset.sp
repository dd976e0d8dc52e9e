fusvern comparator static offset
* ============================================================================
* comparator_offset.sp  static input offset at three common modes
* ============================================================================

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd       vdd    0    {vdd}
ibias_n   vdd    vbn  5u
xbias_n   vbn    vbn  0    0    sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibias_p   vbp    0    5u
xbias_p   vbp    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Inputs through 1 kohm, vs swept about vm
* ----------------------------------------------------------------------------

vcm       cm     0    0.75
rinn      cm     inn  1k
vdiff     inp_src cm  0
rinp      inp_src inp 1k
xdut      vdd 0 vbn vbp inp inn out fusvern_comparator
xload     out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* Each common mode: a coarse sweep over +-50 mV finds the crossing, and a
* fine sweep of +-1 mV about it reads the offset. Measure names are not
* reused, because a failed measure keeps its old value.
op
let half = v(vdd)/2
set threshold = "$&half"

dc vdiff -50m 50m 1m
meas dc coarse_a when v(out)=$threshold rise=1
let from = coarse_a - 1m
let to = coarse_a + 1m
dc vdiff $&from $&to 0.02m
meas dc offset_a when v(out)=$threshold rise=1

alter vcm dc = 1.0
dc vdiff -50m 50m 1m
meas dc coarse_b when v(out)=$threshold rise=1
let from = coarse_b - 1m
let to = coarse_b + 1m
dc vdiff $&from $&to 0.02m
meas dc offset_b when v(out)=$threshold rise=1

alter vcm dc = 1.26
dc vdiff -50m 50m 1m
meas dc coarse_c when v(out)=$threshold rise=1
let from = coarse_c - 1m
let to = coarse_c + 1m
dc vdiff $&from $&to 0.02m
meas dc offset_c when v(out)=$threshold rise=1

let offset_0p75_mv = dc2.offset_a*1e3
let offset_1p00_mv = dc4.offset_b*1e3
let offset_1p26_mv = offset_c*1e3

* signed worst of the three
let offset_mv = offset_0p75_mv
if abs(offset_1p00_mv) > abs(offset_mv)
  let offset_mv = offset_1p00_mv
end
if abs(offset_1p26_mv) > abs(offset_mv)
  let offset_mv = offset_1p26_mv
end
print offset_0p75_mv offset_1p00_mv offset_1p26_mv offset_mv
.endc
.end
