* ============================================================================
* ctrl_cosim.spice  controller in Icarus through d_cosim, kit output buffers
* ============================================================================

.subckt fusvern_ctrl_harness vdd vss tick rst_n arm ended cmp stepping
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7
+ pre ready pulse_en timeout
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8
+ done overflow

* ----------------------------------------------------------------------------
* Input load
* ----------------------------------------------------------------------------

* Flip-flop input and a short wire on every controller input
Ctick     tick     vss 5f
Crst_n    rst_n    vss 5f
Carm      arm      vss 5f
Cended    ended    vss 5f
Ccmp      cmp      vss 5f
Cstepping stepping vss 5f

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

Ainput [tick rst_n arm ended cmp stepping
+       offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0]
+      [d_tick d_rst_n d_arm d_ended d_cmp d_stepping
+       d_offset7 d_offset6 d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0]
+      ctrl_adc
.model ctrl_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                           rise_delay=100p fall_delay=100p)

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

* The first node of each list is the most significant bit of the vector.
* The 100 ps output delay stands in for the clock-to-output time of the
* flip-flops. It also lets the shim send each output straight after its
* input event. With a shorter delay the shim cuts the analog timestep back
* to the output and prints time reversal errors when the retried step moves
* a bridge event.
Actrl [d_tick d_rst_n d_arm d_ended d_cmp d_stepping
+      d_offset7 d_offset6 d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0]
+     [d_pre d_ready d_pulse_en d_timeout
+      d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0
+      d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+      d_done d_overflow]
+     ctrl_model
.model ctrl_model d_cosim (simulation="ivlng" sim_args=["$ROOT/build/fusvern_ctrl.vvp"]
+                          delay=100p)

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

Aoutput [d_pre d_ready d_pulse_en d_timeout
+        d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0
+        d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+        d_done d_overflow]
+       [pre_drive ready_drive pulse_en_drive timeout_drive
+        raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+        code8 code7 code6 code5 code4 code3 code2 code1 code0
+        done overflow]
+       ctrl_dac
.model ctrl_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                           input_load=1f t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------------
* Kit buffers to the analog blocks
* ----------------------------------------------------------------------------

* A bridge is an ideal source, so every output that reaches a block leaves
* through a real cell.
Xpre      pre_drive      vss vss vdd vdd pre      sky130_fd_sc_hd__buf_2
Xready    ready_drive    vss vss vdd vdd ready    sky130_fd_sc_hd__buf_2
Xpulse_en pulse_en_drive vss vss vdd vdd pulse_en sky130_fd_sc_hd__buf_2
Xtimeout  timeout_drive  vss vss vdd vdd timeout  sky130_fd_sc_hd__buf_2

.ends fusvern_ctrl_harness
