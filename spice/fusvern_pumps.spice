* ============================================================================
* fusvern_pumps.spice  drawn pump array joined to its control leaf
* ============================================================================

.subckt fusvern_pumps vdd vss ibm ibs vbn charge up dn pre vpre vm vs
xarray   vdd vss ibm ibs vcpm vcnm vcps vcns pgvm pgdm ngvdd ngdm pgvs pgds ngvs ngds vm dm vs ds
+        fusvern_pump_array
xcontrol vdd vss ibm ibs vbn charge up dn pre vpre vm vs vcpm vcnm vcps vcns
+        pgvm pgdm ngvdd ngdm pgvs pgds ngvs ngds dm ds dm ds  fusvern_pump_control
.ends fusvern_pumps
