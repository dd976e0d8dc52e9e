* fusvern convert: whole converter, normal mode, trim 32, four conversions
* ============================================================================
* convert.sp  whole converter at trim 32, 0 ps to 3 ns
* ============================================================================
.include ../spice/fusvern_pumps.spice
.include ../spice/fusvern_core.spice
.include include/ctrl_cosim.spice
.param vdd=1.8 vpre=0.75 iref=12.5u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vvdd     vdd       0  {vdd}
vidd     vdd       vdd_ip  0
vhalf    half      0  {vdd/2}
rhalf    half      0  1meg
iiref    vdd       iref  {iref}
vvpre    vpre_src  0  {vpre}
rvpre    vpre_src  vpre  1k

* ----------------------------------------------------------------------------
* Clock and control pins, each through a kit buffer
* ----------------------------------------------------------------------------
vclk     clk_src   0  pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
xbclk    clk_src   0 0 vdd vdd clk        sky130_fd_sc_hd__buf_2
vrst     rst_src   0  pwl(0 0 8n 0 8.1n {vdd})
xbrst    rst_src   0 0 vdd vdd rst_n      sky130_fd_sc_hd__buf_2
* arm before each of the four conversions
varm     arm_src   0  pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0
+                        250n 0 250.1n {vdd} 260n {vdd} 260.1n 0
+                        480n 0 480.1n {vdd} 490n {vdd} 490.1n 0
+                        900n 0 900.1n {vdd} 910n {vdd} 910.1n 0)
xbarm    arm_src   0 0 vdd vdd arm        sky130_fd_sc_hd__buf_2
* intervals of 0 ps, 25 ps, 1 ns and 3 ns, at one clock phase
vstart   start_src 0  pwl(0 0 101.37n 0 101.47n {vdd} 150n {vdd} 150.1n 0
+                        331.37n 0 331.47n {vdd} 380n {vdd} 380.1n 0
+                        561.37n 0 561.47n {vdd} 610n {vdd} 610.1n 0
+                        981.37n 0 981.47n {vdd} 1030n {vdd} 1030.1n 0)
xbstart  start_src 0 0 vdd vdd start      sky130_fd_sc_hd__buf_2
vstop    stop_src  0  pwl(0 0 101.37n 0 101.47n {vdd} 150n {vdd} 150.1n 0
+                        331.395n 0 331.495n {vdd} 380n {vdd} 380.1n 0
+                        562.37n 0 562.47n {vdd} 610n {vdd} 610.1n 0
+                        984.37n 0 984.47n {vdd} 1030n {vdd} 1030.1n 0)
xbstop   stop_src  0 0 vdd vdd stop       sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Static pins: normal mode, trim 32, offset 0
* ----------------------------------------------------------------------------
vlow     low_src   0  0
vhigh    high_src  0  {vdd}
xbmode   low_src   0 0 vdd vdd test_mode  sky130_fd_sc_hd__buf_2
xblow    low_src   0 0 vdd vdd test_low   sky130_fd_sc_hd__buf_2
xbtrim0  low_src   0 0 vdd vdd trim0      sky130_fd_sc_hd__buf_2
xbtrim1  low_src   0 0 vdd vdd trim1      sky130_fd_sc_hd__buf_2
xbtrim2  low_src   0 0 vdd vdd trim2      sky130_fd_sc_hd__buf_2
xbtrim3  low_src   0 0 vdd vdd trim3      sky130_fd_sc_hd__buf_2
xbtrim4  low_src   0 0 vdd vdd trim4      sky130_fd_sc_hd__buf_2
xbtrim5  high_src  0 0 vdd vdd trim5      sky130_fd_sc_hd__buf_2
xboff    low_src   0 0 vdd vdd offset     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Converter and controller
* ----------------------------------------------------------------------------
xcore    vdd_ip 0 iref vpre clk start stop test_mode test_low rst_n
+        trim0 trim1 trim2 trim3 trim4 trim5
+        pre ready pulse_en timeout tick stepping cmp ended vm vs  fusvern_core
xctrl    vdd_ip 0 tick rst_n arm ended cmp stepping
+        offset offset offset offset offset offset offset offset
+        pre ready pulse_en timeout
+        raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7
+        code0 code1 code2 code3 code4 code5 code6 code7 code8
+        done overflow  fusvern_ctrl_harness

* XSPICE otherwise cuts trtol to 1 for the whole circuit, which triples the time points
* reltol 1e-4: at the default of 1e-3 the slave step came out 10 % large
.option xtrtol=7 reltol=1e-4
.control
set num_threads=1
save v(half) v(done) v(overflow) v(timeout) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(vm) v(vs) i(vidd)
tran 100p 2000n

* codes read 1 ns after each rise of done
let threshold = v(half)[0]
meas tran done_a when v(done)=$&threshold rise=1
meas tran done_b when v(done)=$&threshold rise=2
meas tran done_c when v(done)=$&threshold rise=3
meas tran done_d when v(done)=$&threshold rise=4
let rawv = (v(raw0) gt threshold) + 2*(v(raw1) gt threshold) + 4*(v(raw2) gt threshold)  + 8*(v(raw3) gt threshold) + 16*(v(raw4) gt threshold) + 32*(v(raw5) gt threshold) + 64*(v(raw6) gt threshold) + 128*(v(raw7) gt threshold)
let read_a = done_a + 1n
let read_b = done_b + 1n
let read_c = done_c + 1n
let read_d = done_d + 1n
meas tran raw_0ps find rawv at=$&read_a
meas tran raw_25ps find rawv at=$&read_b
meas tran raw_1ns find rawv at=$&read_c
meas tran raw_3ns find rawv at=$&read_d
meas tran overflow_3ns find v(overflow) at=$&read_d
let error_lsb = raw_3ns - raw_1ns - 80
let step_0_25ps = raw_25ps - raw_0ps
let conversion_ns = (done_d - 900n) * 1e9
print raw_0ps raw_25ps raw_1ns raw_3ns error_lsb step_0_25ps conversion_ns
.endc
.end
