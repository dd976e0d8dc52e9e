* ============================================================================
* fusvern_pumps.spice  master and slave pumps as one leaf
* ============================================================================

.subckt fusvern_pumps vdd vss ibm ibs vbn charge up dn pre vpre vm vs
xmaster  vdd vss ibm vbn charge pre vpre vm     fusvern_master_pump
xslave   vdd vss ibs vbn up dn pre vpre vs      fusvern_slave_pump
.ends fusvern_pumps
