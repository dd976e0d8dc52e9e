* fusvern pump followers: loop gain at three output levels
* ============================================================================
* followers.sp  master and slave follower loop gain and margin
* ============================================================================
.param vdd=1.8 vpre=0.75 ibias=12.5u

* ----------------------------------------------------------------------------
* Supply and bias, as the bias block delivers them
* ----------------------------------------------------------------------------
vvdd     vdd       0     {vdd}
ivbn     vdd       vbn   5u
xvbn     vbn       vbn   0  0  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
iibm     ibm       0     {ibias}
iibs     ibs       0     {ibias}
vvpre    vpre_src  0     {vpre}
rvpre    vpre_src  vpre  1k

* ----------------------------------------------------------------------------
* Digital inputs through kit buffers, both pumps idle
* ----------------------------------------------------------------------------
vlow     low_src   0     0
xbch     low_src   0 0 vdd vdd charge sky130_fd_sc_hd__buf_2
xbpre    low_src   0 0 vdd vdd pre    sky130_fd_sc_hd__buf_2
xbup     low_src   0 0 vdd vdd up     sky130_fd_sc_hd__buf_2
xbdn     low_src   0 0 vdd vdd dn     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Pumps with each follower loop opened at its inverting input
* ----------------------------------------------------------------------------
* Idle, the source feeds the dummy and the sink drains it, so the follower sees
* its working load. The probe sits between the dummy node and the follower's
* gate, which loads far less than the dummy node drives, so the loop gain is
* -v(dummy)/v(sense).
xarray   vdd 0 ibm ibs vcpm vcnm vcps vcns pgvm pgdm ngvdd ngdm pgvs pgds ngvs ngds vm mdummy vs sdummy
+        fusvern_pump_array
xcontrol vdd 0 ibm ibs vbn charge up dn pre vpre vm vs vcpm vcnm vcps vcns
+        pgvm pgdm ngvdd ngdm pgvs pgds ngvs ngds mdummy sdummy msense ssense  fusvern_pump_control
vinjm    msense    mdummy  dc 0 ac 1
vinjs    ssense    sdummy  dc 0 ac 1

* Vm and Vs set through 1 kohm
vlevm    levm      0     0.74
rlevm    levm      vm    1k
vlevs    levs      0     0.74
rlevs    levs      vs    1k
cvm      vm        0     10f
cvs      vs        0     10f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Vout 0.74 V
* ----------------------------------------------------------------------------
alter vlevm dc = 0.74
alter vlevs dc = 0.74
ac dec 40 1k 10G
let tm = -v(mdummy)/v(msense)
let ts = -v(sdummy)/v(ssense)
let tmdb = db(tm)
let tsdb = db(ts)
let tmph = 180/pi*cph(tm)
let tsph = 180/pi*cph(ts)
meas ac mugf_a when tmdb=0 fall=1
meas ac mph_a find tmph at=mugf_a
meas ac sugf_a when tsdb=0 fall=1
meas ac sph_a find tsph at=sugf_a
let master_pm_0p74_deg = 180 + mph_a
let slave_pm_0p74_deg = 180 + sph_a
let master_ugf_0p74_mhz = mugf_a/1e6
let slave_ugf_0p74_mhz = sugf_a/1e6
let master_gain_0p74_db = tmdb[0]
let slave_gain_0p74_db = tsdb[0]

* ----------------------------------------------------------------------------
* Vout 1.0 V
* ----------------------------------------------------------------------------
alter vlevm dc = 1.0
alter vlevs dc = 1.0
ac dec 40 1k 10G
let tm = -v(mdummy)/v(msense)
let ts = -v(sdummy)/v(ssense)
let tmdb = db(tm)
let tsdb = db(ts)
let tmph = 180/pi*cph(tm)
let tsph = 180/pi*cph(ts)
meas ac mugf_b when tmdb=0 fall=1
meas ac mph_b find tmph at=mugf_b
meas ac sugf_b when tsdb=0 fall=1
meas ac sph_b find tsph at=sugf_b
let master_pm_1p00_deg = 180 + mph_b
let slave_pm_1p00_deg = 180 + sph_b
let master_ugf_1p00_mhz = mugf_b/1e6
let slave_ugf_1p00_mhz = sugf_b/1e6
let master_gain_1p00_db = tmdb[0]
let slave_gain_1p00_db = tsdb[0]

* ----------------------------------------------------------------------------
* Vout 1.26 V
* ----------------------------------------------------------------------------
alter vlevm dc = 1.26
alter vlevs dc = 1.26
ac dec 40 1k 10G
let tm = -v(mdummy)/v(msense)
let ts = -v(sdummy)/v(ssense)
let tmdb = db(tm)
let tsdb = db(ts)
let tmph = 180/pi*cph(tm)
let tsph = 180/pi*cph(ts)
meas ac mugf_c when tmdb=0 fall=1
meas ac mph_c find tmph at=mugf_c
meas ac sugf_c when tsdb=0 fall=1
meas ac sph_c find tsph at=sugf_c
let master_pm_1p26_deg = 180 + mph_c
let slave_pm_1p26_deg = 180 + sph_c
let master_ugf_1p26_mhz = mugf_c/1e6
let slave_ugf_1p26_mhz = sugf_c/1e6
let master_gain_1p26_db = tmdb[0]
let slave_gain_1p26_db = tsdb[0]

* ----------------------------------------------------------------------------
* Worst of the three levels
* ----------------------------------------------------------------------------
let first = ac1.master_pm_0p74_deg
let second = ac2.master_pm_1p00_deg
let lower = (first + second - abs(first - second))/2
let master_pm_deg = (lower + master_pm_1p26_deg - abs(lower - master_pm_1p26_deg))/2
let first = ac1.slave_pm_0p74_deg
let second = ac2.slave_pm_1p00_deg
let lower = (first + second - abs(first - second))/2
let slave_pm_deg = (lower + slave_pm_1p26_deg - abs(lower - slave_pm_1p26_deg))/2

echo "master_pm_0p74_deg = $&ac1.master_pm_0p74_deg"
echo "master_pm_1p00_deg = $&ac2.master_pm_1p00_deg"
echo "master_pm_1p26_deg = $&master_pm_1p26_deg"
echo "master_ugf_0p74_mhz = $&ac1.master_ugf_0p74_mhz"
echo "master_ugf_1p00_mhz = $&ac2.master_ugf_1p00_mhz"
echo "master_ugf_1p26_mhz = $&master_ugf_1p26_mhz"
echo "master_gain_0p74_db = $&ac1.master_gain_0p74_db"
echo "master_gain_1p00_db = $&ac2.master_gain_1p00_db"
echo "master_gain_1p26_db = $&master_gain_1p26_db"
echo "slave_pm_0p74_deg = $&ac1.slave_pm_0p74_deg"
echo "slave_pm_1p00_deg = $&ac2.slave_pm_1p00_deg"
echo "slave_pm_1p26_deg = $&slave_pm_1p26_deg"
echo "slave_ugf_0p74_mhz = $&ac1.slave_ugf_0p74_mhz"
echo "slave_ugf_1p00_mhz = $&ac2.slave_ugf_1p00_mhz"
echo "slave_ugf_1p26_mhz = $&slave_ugf_1p26_mhz"
echo "slave_gain_0p74_db = $&ac1.slave_gain_0p74_db"
echo "slave_gain_1p00_db = $&ac2.slave_gain_1p00_db"
echo "slave_gain_1p26_db = $&slave_gain_1p26_db"
echo "master_pm_deg = $&master_pm_deg"
echo "slave_pm_deg = $&slave_pm_deg"
.endc
.end
