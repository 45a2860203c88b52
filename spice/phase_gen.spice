* gated and delayed sampling phases with complements
.subckt phase_gen phi1 phi2 freeze fast phi1e phi1e_b phi1d phi1d_b phi2g phi2g_b fast_b vddd vss

* phi1 input
xi1p phi1_b phi1 vddd vddd sg13_lv_pmos w=1u l=0.13u $ small load on the 50 ohm bench line
xi1n phi1_b phi1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ pmos twice the nmos for a mid-rail threshold

* phi1 and not freeze
xe0p1 ne0 freeze vddd vddd sg13_lv_pmos w=3u l=0.13u $ series pair, three times an inverter pmos
xe0p2 e0 phi1_b ne0 vddd sg13_lv_pmos w=3u l=0.13u $ fast input next to the output
xe0n1 e0 phi1_b vss vss sg13_lv_nmos w=1u l=0.13u $ drives both delay cells
xe0n2 e0 freeze vss vss sg13_lv_nmos w=1u l=0.13u $ same as the phi1 leg

* phi2 or freeze, inverted
xg0p1 ng0 freeze vddd vddd sg13_lv_pmos w=3u l=0.13u $ series pair, three times an inverter pmos
xg0p2 g0b phi2 ng0 vddd sg13_lv_pmos w=3u l=0.13u $ fast input next to the output
xg0n1 g0b phi2 vss vss sg13_lv_nmos w=1u l=0.13u $ drives two output branches
xg0n2 g0b freeze vss vss sg13_lv_nmos w=1u l=0.13u $ same as the phi2 leg

* phi1e cell, the rc-free twin of the phi1d cell
xec1p e1 e0 vddd vddd sg13_lv_pmos w=2u l=0.13u $ copy of xdc1p
xec1n e1 e0 vss vss sg13_lv_nmos w=1u l=0.13u $ copy of xdc1n
xec2p pe e1 vddd vddd sg13_lv_pmos w=2u l=0.13u $ copy of xdc2p
xec2n pe e1 vss vss sg13_lv_nmos w=1u l=0.13u $ copy of xdc2n

* phi1d cell, the only extra delay is the rc
xdc1p d1 e0 vddd vddd sg13_lv_pmos w=2u l=0.13u $ drives the rc
xdc1n d1 e0 vss vss sg13_lv_nmos w=1u l=0.13u $ drives the rc
xdr d1 d1r vss rppd w=0.5u l=4u $ about 2.3 kohm with contacts, rc sets most of the phi1d delay
xdcap d1r vss cap_cmim w=5u l=5u $ 38 fF, rc tracks the passives, not the gates
xdc2p pd d1r vddd vddd sg13_lv_pmos w=2u l=0.13u $ same size as xec2p so only the input slope differs
xdc2n pd d1r vss vss sg13_lv_nmos w=1u l=0.13u $ same size as xec2n

* phi1e, about 70 fF
xea1p pe_b pe vddd vddd sg13_lv_pmos w=1.7u l=0.13u $ fanout of three into xea2
xea1n pe_b pe vss vss sg13_lv_nmos w=0.85u l=0.13u $ fanout of three into xea2
xea2p phi1e pe_b vddd vddd sg13_lv_pmos w=5u l=0.13u $ about 70 fF with the 16 um top-plate switches, at the fanout of the phi1d driver
xea2n phi1e pe_b vss vss sg13_lv_nmos w=2.5u l=0.13u $ about 70 fF with the 16 um top-plate switches, at the fanout of the phi1d driver

* phi1e_b, 10 fF
xetn pe vddd pet vss sg13_lv_nmos w=0.85u l=0.13u $ always on, stands in for xea1
xetp pe vss pet vddd sg13_lv_pmos w=1.7u l=0.13u $ always on, stands in for xea1
xeb1p phi1e_b pet vddd vddd sg13_lv_pmos w=1u l=0.13u $ 10 fF at about the same fanout
xeb1n phi1e_b pet vss vss sg13_lv_nmos w=0.5u l=0.13u $ 10 fF at about the same fanout

* phi1d, the input tgs' nmos gates
xda1p pd_b pd vddd vddd sg13_lv_pmos w=5.2u l=0.13u $ fanout of three into xda2
xda1n pd_b pd vss vss sg13_lv_nmos w=2.6u l=0.13u $ fanout of three into xda2
xda2p phi1d pd_b vddd vddd sg13_lv_pmos w=16u l=0.13u $ twice the drive for the 32 um input tgs, 0.2 to 0.5 pF
xda2n phi1d pd_b vss vss sg13_lv_nmos w=8u l=0.13u $ twice the drive for the 32 um input tgs, 0.2 to 0.5 pF

* phi1d_b, the input tgs' pmos gates
xdtn pd vddd pdt vss sg13_lv_nmos w=2.6u l=0.13u $ always on, stands in for xda1
xdtp pd vss pdt vddd sg13_lv_pmos w=5.2u l=0.13u $ always on, stands in for xda1
xdb1p phi1d_b pdt vddd vddd sg13_lv_pmos w=16u l=0.13u $ twice the drive for the 64 um input tgs, 0.4 to 0.9 pF
xdb1n phi1d_b pdt vss vss sg13_lv_nmos w=8u l=0.13u $ twice the drive for the 64 um input tgs, 0.4 to 0.9 pF

* phi2g_b, cmfb and bootstrap gates
xga1p g0 g0b vddd vddd sg13_lv_pmos w=2.6u l=0.13u $ fanout of three into xga2
xga1n g0 g0b vss vss sg13_lv_nmos w=1.3u l=0.13u $ fanout of three into xga2
xga2p phi2g_b g0 vddd vddd sg13_lv_pmos w=8u l=0.13u $ sized for 150 fF, carries about 45 fF with the wire; 0.1 ns edges at ss_cold
xga2n phi2g_b g0 vss vss sg13_lv_nmos w=4u l=0.13u $ sized for 150 fF, carries about 45 fF with the wire; 0.1 ns edges at ss_cold

* phi2g, cmfb and bootstrap gates
xgtn g0b vddd g0t vss sg13_lv_nmos w=1.3u l=0.13u $ always on, stands in for xga1
xgtp g0b vss g0t vddd sg13_lv_pmos w=2.6u l=0.13u $ always on, stands in for xga1
xgb1p phi2g g0t vddd vddd sg13_lv_pmos w=8u l=0.13u $ sized for 150 fF, carries about 40 fF with the wire; 0.13 ns edges at ss_cold
xgb1n phi2g g0t vss vss sg13_lv_nmos w=4u l=0.13u $ sized for 150 fF, carries about 40 fF with the wire; 0.13 ns edges at ss_cold

* fast pin, complement for the gate lines of the fast sections
xfip fast_b fast vddd vddd sg13_lv_pmos w=1u l=0.13u $ static pin, a minimum inverter
xfin fast_b fast vss vss sg13_lv_nmos w=0.5u l=0.13u $ static pin, a minimum inverter
.ends phase_gen
