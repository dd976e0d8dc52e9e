* ============================================================================
* fusvern_core.spice  analog blocks and interval gate of the converter
* ============================================================================

.subckt fusvern_core vdd vss iref vpre clk start stop test_mode test_low rst_n
+ trim0 trim1 trim2 trim3 trim4 trim5
+ pre ready pulse_en timeout tick stepping cmp ended vm vs

* ----------------------------------------------------------------------------
* Bias and pumps
* ----------------------------------------------------------------------------
xbias    vdd vss iref trim0 trim1 trim2 trim3 trim4 trim5 ibm ibs vbn vbp  fusvern_bias
xpumps   vdd vss ibm ibs vbn charge up dn pre vpre vm vs                 fusvern_pumps

* ----------------------------------------------------------------------------
* Comparator and step generator
* ----------------------------------------------------------------------------
xcmp     vdd vss vbn vbp vs vm cmp_out                                   fusvern_comparator
xpulse   vdd vss vbn vbp clk pulse_en up dn tick_out stepping_out        fusvern_pulse_gen

* ----------------------------------------------------------------------------
* Interval gate
* ----------------------------------------------------------------------------
xgate    vdd vss start stop ready test_mode test_low pre rst_n timeout charge ended_out  fusvern_gate

* ----------------------------------------------------------------------------
* Buffers to the controller
* ----------------------------------------------------------------------------
xbufcmp  cmp_out      vss vss vdd vdd cmp       sky130_fd_sc_hd__buf_2
xbuftick tick_out     vss vss vdd vdd tick      sky130_fd_sc_hd__buf_2
xbufstep stepping_out vss vss vdd vdd stepping  sky130_fd_sc_hd__buf_2
xbufend  ended_out    vss vss vdd vdd ended     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
cwvm     vm       vss  10f
cwvs     vs       vss  10f
cwcharge charge   vss  10f
cwup     up       vss  10f
cwdn     dn       vss  10f
cwibm    ibm      vss  20f
cwibs    ibs      vss  20f
cwpre    pre      vss  30f
cwclk    clk      vss  10f

.ends fusvern_core
