* cascode bias from the bench current, summing-node and output common-mode references
.subckt bias ibias vbnc vbp vbpc vcm_x vocm vdda vss

* nmos reference, wide-swing cascode diode; the bench current node is vbn itself
xnrc ibias vbnc nref vss sg13_lv_nmos w=20u l=1u ng=2
xnr nref ibias vss vss sg13_lv_nmos w=20u l=2u ng=2
* 20 uA in 10 um fingers at l=2, as in the ota sinks, which copy it 11x and 5x

* nmos cascode gate, vgs plus 0.15 V across rppd
xpb1 vbnc vbp vdda vdda sg13_lv_pmos w=20u l=0.6u ng=2
xnc vbnc vbnc nrn vss sg13_lv_nmos w=20u l=1u ng=2
xrn nrn vss vss rppd w=1u l=29u
* 20 uA x 7.5 kohm puts the fold nodes near 0.2 V, just clear of the sinks'
* vdsat, which leaves the nmos cascodes theirs at the low output extreme

* pmos reference, wide-swing cascode diode
xnm1c vbp vbnc nm1 vss sg13_lv_nmos w=20u l=1u ng=2
xnm1 nm1 ibias vss vss sg13_lv_nmos w=20u l=2u ng=2
* start-up, with no current vbnc sits at 0 and cuts both references off
* while the bench current lifts ibias to the rail. this short device then
* pulls vbp down. in operation ibias sits within a few mV of nm1, so it is off
xsu vbp ibias nm1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xprc vbp vbpc npr vdda sg13_lv_pmos w=60u l=1u ng=6
xpr npr vbp vdda vdda sg13_lv_pmos w=20u l=0.6u ng=2
* 20 uA at 1 uA/um in 10 um fingers, as in the ota tail and current sources;
* xprc at the density and length of the ota's pmos cascodes, so that xpr sees
* the vds of the current sources that copy it

* pmos cascode gate, vsg plus 0.16 V across rppd
xnm2c vbpc vbnc nm2 vss sg13_lv_nmos w=20u l=1u ng=2
xnm2 nm2 ibias vss vss sg13_lv_nmos w=20u l=2u ng=2
xpc vbpc vbpc nrp vdda sg13_lv_pmos w=20u l=0.5u ng=2
xrp vdda nrp vss rppd w=1u l=30u
* the short diode's larger vsg adds about 40 mV, so the current sources sit
* near 0.2 V, which leaves the pmos cascodes their vdsat at the high output
* extreme

* summing-node common mode, vdda/6
xrx1 vdda nx1 vss rppd w=2u l=96u
xrx2 nx1 nx2 vss rppd w=2u l=96u
xrx3 nx2 vcm_x vss rppd w=2u l=48u
xrx4 vcm_x vss vss rppd w=2u l=48u
* 0.2 V at 1.2 V, 32 uA, 5 kohm source impedance with 4 pF of decoupling.
* the summing nodes pump charge into it every phi1, which lifted it 5.7 mV
* above its dc value at ff_hot at 20 MS/s from 10 kohm
xcx vcm_x vss cap_cmim w=50u l=50u

* output common mode, vdda/2
xro1 vdda vocm vss rppd w=1u l=96u
xro2 vocm vss vss rppd w=1u l=96u
xco vocm vss cap_cmim w=35u l=35u
* 25 kohm each, 24 uA at 1.2 V

* bias decoupling
xcbn ibias vss cap_cmim w=18u l=18u
xcbnc vbnc vss cap_cmim w=18u l=18u
xcbp vbp vdda cap_cmim w=18u l=18u
xcbpc vbpc vdda cap_cmim w=18u l=18u
* 0.5 pF each against the kick of the ota's large gate overlaps in slewing
.ends bias
