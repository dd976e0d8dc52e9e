* ============================================================================
* fusvern_gate.spice  one-shot interval gate with test-mode polarity
* ============================================================================

.subckt fusvern_gate vdd vss start stop ready test_mode test_low pre rst_n timeout
+ charge ended

* ----------------------------------------------------------------------------
* Mode decode
* ----------------------------------------------------------------------------

* Static, minimum size
Xnormal_inv   test_mode          vss vss vdd vdd normal_mode  sky130_fd_sc_hd__inv_1
Xinvert_set   test_mode test_low vss vss vdd vdd invert_set   sky130_fd_sc_hd__and2_1
Xinvert_clear test_low test_mode vss vss vdd vdd invert_clear sky130_fd_sc_hd__and2b_1

* ----------------------------------------------------------------------------
* Set and clear paths
* ----------------------------------------------------------------------------

* Each path has a normal branch and a test branch of the same cells, and the
* XOR comes first, so only the XOR ever sees a falling active edge. In test
* mode the set and clear paths then differ only in which XOR input polarity
* they get, and the high- and low-phase conversions see that difference with
* opposite signs. The idle branch is held by its NAND, so no edge couples
* through the merge gate from the unused pin.

* Set path, minimum size, cell for cell the same as the clear path
Xset_xor_normal  start vss                    vss vss vdd vdd set_normal_edge sky130_fd_sc_hd__xor2_1
Xset_xor_test    start invert_set             vss vss vdd vdd set_test_edge   sky130_fd_sc_hd__xor2_1
Xset_nand_normal set_normal_edge normal_mode  vss vss vdd vdd set_normal_n    sky130_fd_sc_hd__nand2_1
Xset_nand_test   set_test_edge test_mode      vss vss vdd vdd set_test_n      sky130_fd_sc_hd__nand2_1
Xset_merge       set_normal_n set_test_n      vss vss vdd vdd open_clock      sky130_fd_sc_hd__nand2_1

* Clear path
Xclear_xor_normal  stop vss                       vss vss vdd vdd clear_normal_edge sky130_fd_sc_hd__xor2_1
Xclear_xor_test    start invert_clear             vss vss vdd vdd clear_test_edge   sky130_fd_sc_hd__xor2_1
Xclear_nand_normal clear_normal_edge normal_mode  vss vss vdd vdd clear_normal_n    sky130_fd_sc_hd__nand2_1
Xclear_nand_test   clear_test_edge test_mode      vss vss vdd vdd clear_test_n      sky130_fd_sc_hd__nand2_1
Xclear_merge       clear_normal_n clear_test_n    vss vss vdd vdd clear_early       sky130_fd_sc_hd__nand2_1

* start drives three XORs, so stop gets two more as load. Equal edges on both
* pins keep the normal-mode offset equal to the mean of the two test phases.
Xstop_load1 stop vss vss vss vdd vdd stop_load1 sky130_fd_sc_hd__xor2_1
Xstop_load2 stop vss vss vss vdd vdd stop_load2 sky130_fd_sc_hd__xor2_1

* Fixed clear delay of four cells: 0.87 ns at tt as extracted, 0.50 ns on bare
* netlists. The master's steering edges need about 0.6 ns of charge pulse: with
* 0.3 ns, the first 0.3 ns of interval gave 1.4 to 3 times the charge of later ones.
* The delay adds a constant to every code, which the stored offset removes.
* The chain only carries a rising edge at the active transition.
Xdelay1 clear_early  vss vss vdd vdd clear_middle sky130_fd_sc_hd__dlygate4sd1_1
Xdelay2 clear_middle vss vss vdd vdd clear_late1  sky130_fd_sc_hd__dlygate4sd1_1
Xdelay3 clear_late1  vss vss vdd vdd clear_late2  sky130_fd_sc_hd__dlygate4sd1_1
Xdelay4 clear_late2  vss vss vdd vdd close_clock  sky130_fd_sc_hd__dlygate4sd1_1

* ----------------------------------------------------------------------------
* Clears
* ----------------------------------------------------------------------------

* Static, minimum size
Xreset_inv   rst_n                     vss vss vdd vdd reset         sky130_fd_sc_hd__inv_1
Xlatch_clear pre reset timeout         vss vss vdd vdd latch_clear_n sky130_fd_sc_hd__nor3_1
Xarm_clear   pre reset timeout ended   vss vss vdd vdd arm_clear_n   sky130_fd_sc_hd__nor4_1
Xend_clear   pre reset                 vss vss vdd vdd end_clear_n   sky130_fd_sc_hd__nor2_1

* ----------------------------------------------------------------------------
* Arm
* ----------------------------------------------------------------------------

* In test mode ready is sampled on the closing edge, a whole tester phase
* before the next opening edge, so the flip-flop has that phase to settle and
* the first opening edge starts a complete phase. Normal mode takes ready
* directly because it is static long before start. Minimum size, since the
* mux drives only two D pins and an OR input.
Xready_sync close_clock ready arm_clear_n vss vss vdd vdd ready_synced sky130_fd_sc_hd__dfrtp_1
Xarm_mux    ready ready_synced test_mode  vss vss vdd vdd armed        sky130_fd_sc_hd__mux2_1

* ----------------------------------------------------------------------------
* Charge latch
* ----------------------------------------------------------------------------

* Both flip-flops see only static data at their clock edges, so a zero
* interval has no setup race. The close flip-flop holds itself, which makes
* ended sticky until pre or rst_n. Same cell for both, so the clock-to-output
* difference is small and constant.
Xopen  open_clock  armed      latch_clear_n vss vss vdd vdd opened opened_n sky130_fd_sc_hd__dfrbp_1
Xhold  armed ended                          vss vss vdd vdd close_data      sky130_fd_sc_hd__or2_1
Xclose close_clock close_data end_clear_n   vss vss vdd vdd ended  closed_n sky130_fd_sc_hd__dfrbp_1

* Strong NAND and an x2 inverter for a buf_2 input and the wire to the pump.
* The internal node of and2_2 settles too slowly for a pulse this short and
* took 3 ps off it at a zero interval.
Xcharge_nand opened closed_n vss vss vdd vdd charge_n sky130_fd_sc_hd__nand2_2
Xcharge_inv  charge_n        vss vss vdd vdd charge   sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cstart         start          vss 4f
Cstop          stop           vss 4f
Ctest_mode     test_mode      vss 4f
Cset_normal    set_normal_n   vss 1f
Cset_test      set_test_n     vss 1f
Copen_clock    open_clock     vss 2f
Cclear_normal  clear_normal_n vss 1f
Cclear_test    clear_test_n   vss 1f
Cclear_early   clear_early    vss 1f
Cclear_middle  clear_middle   vss 1f
Cclear_late1   clear_late1    vss 1f
Cclear_late2   clear_late2    vss 1f
Cclose_clock   close_clock    vss 3f
Carmed         armed          vss 2f
Copened        opened         vss 1f
Cclosed_n      closed_n       vss 1f
Ccharge_n      charge_n       vss 1f
Cended         ended          vss 3f

.ends fusvern_gate
