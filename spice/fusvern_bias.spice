* ============================================================================
* fusvern_bias.spice  reference mirror, trim DAC and bias voltages
* ============================================================================
* Every current is a ratio of unit devices (nfet 4/8) on the iref diode. One
* DAC step u is an eighth of a unit, made by stacking units in series. The
* diode is 126 u, the fixed part of ibm 94 u and the DAC 1 to 63 u, so ibm
* runs from 94 u to 157 u (N*I/8 = 9.3 to 15.6 uA) and equals iref at code 32.

.subckt fusvern_bias vdd vss iref trim0 trim1 trim2 trim3 trim4 trim5 ibm ibs vbn vbp
* ----------------------------------------------------------------------------
* Reference diode (126 u)
* ----------------------------------------------------------------------------
* 15 units of 8 u: 4/8 for Vov 0.1 V, W = 4 clear of narrow-width shift
xref0    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref1    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref2    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref3    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref4    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref5    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref6    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref7    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref8    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref9    iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref10   iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref11   iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref12   iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref13   iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xref14   iref   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
* 4 u as two units in series
xrefak0   iref   iref  refas1 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xrefak1   refas1 iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
* 2 u as four units in series
xrefbk0   iref   iref  refbs1 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xrefbk1   refbs1 iref  refbs2 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xrefbk2   refbs2 iref  refbs3 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xrefbk3   refbs3 iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Slave reference ibs (126 u)
* ----------------------------------------------------------------------------
* replica of the diode, so ibs = iref
xibs0    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs1    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs2    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs3    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs4    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs5    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs6    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs7    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs8    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs9    nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs10   nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs11   nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs12   nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs13   nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibs14   nibs   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
* 4 u
xibsak0   nibs   iref  ibsas1 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibsak1   ibsas1 iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
* 2 u
xibsbk0   nibs   iref  ibsbs1 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibsbk1   ibsbs1 iref  ibsbs2 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibsbk2   ibsbs2 iref  ibsbs3 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xibsbk3   ibsbs3 iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
* always-on switch, the same as the DAC's, so the drops match
xibssw   ibs    vdd   nibs  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Master reference ibm: fixed 94 u and 6-bit DAC
* ----------------------------------------------------------------------------
* 4/0.15 switches: under 20 mV at the largest bit current, all of one size so
* the fixed part and every bit see the same drop
* 88 u
xfix0    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix1    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix2    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix3    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix4    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix5    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix6    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix7    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix8    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix9    nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfix10   nfix   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
* 4 u
xfixak0   nfix   iref  fixas1 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfixak1   fixas1 iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
* 2 u
xfixbk0   nfix   iref  fixbs1 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfixbk1   fixbs1 iref  fixbs2 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfixbk2   fixbs2 iref  fixbs3 vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfixbk3   fixbs3 iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xfixsw   ibm    vdd   nfix  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
* bit 0: 1 u as eight units in series
xd0k0   nd0    iref  d0s1  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd0k1   d0s1   iref  d0s2  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd0k2   d0s2   iref  d0s3  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd0k3   d0s3   iref  d0s4  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd0k4   d0s4   iref  d0s5  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd0k5   d0s5   iref  d0s6  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd0k6   d0s6   iref  d0s7  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd0k7   d0s7   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xsw0     ibm    trim0 nd0   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
* bit 1: 2 u
xd1k0   nd1    iref  d1s1  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd1k1   d1s1   iref  d1s2  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd1k2   d1s2   iref  d1s3  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd1k3   d1s3   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xsw1     ibm    trim1 nd1   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
* bit 2: 4 u
xd2k0   nd2    iref  d2s1  vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2k1   d2s1   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xsw2     ibm    trim2 nd2   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
* bit 3: 8 u
xd30    nd3    iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xsw3     ibm    trim3 nd3   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
* bit 4: 16 u
xd40    nd4    iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd41    nd4    iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xsw4     ibm    trim4 nd4   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
* bit 5: 32 u
xd50    nd5    iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd51    nd5    iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd52    nd5    iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd53    nd5    iref  vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58
xsw5     ibm    trim5 nd5   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Bias voltages vbp and vbn (20 uA diodes)
* ----------------------------------------------------------------------------
* Every bias unit in the blocks is an 8/2 device at 5 uA; these diodes are four
* units wide at four times the current, so the voltage is the same. Some
* 5 pF of unit gates hang on vbn, and a precharge or a rail kick moved it by
* 14 mV; one 8/2 diode (50 uS) took over 100 ns to recover, so vbn was still
* 8 to 9 mV off at the interval, several per cent of every unit's current.
* ----------------------------------------------------------------------------
* 48 u of the 50 u (4.96 uA), each device four units wide (19.8 uA), feed the PMOS diode
xtop0    ntop   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtop1    ntop   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtop2    ntop   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtop3    ntop   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtop4    ntop   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtop5    ntop   iref  vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
* 2 u
xtopak0   ntop   iref  topas1 vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtopak1   topas1 iref  topas2 vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtopak2   topas2 iref  topas3 vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtopak3   topas3 iref  vss   vss  sky130_fd_pr__nfet_01v8  w=16    l=8    ad=4.64   as=4.64   pd=32.58  ps=32.58
xtopsw   vbp    vdd   ntop  vss  sky130_fd_pr__nfet_01v8  w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58

* 32/2 PMOS diode: four of the 8/2 unit that every block copies for a 5 uA source
xpdio    vbp    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58
* 32/2 PMOS, four units, 20 uA into the NMOS diode
xpsrc    vbn    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8  w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58
* 32/2 NMOS diode: four of the 8/2 unit that every block copies for a 5 uA sink
xndio    vbn    vbn   vss   vss  sky130_fd_pr__nfet_01v8  w=32    l=2    ad=9.28   as=9.28   pd=64.58  ps=64.58

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
* vbn and vbp run to every block
cvbn     vbn    vss   50f
cvbp     vbp    vdd   50f
ciref    iref   vss   20f

.ends fusvern_bias
