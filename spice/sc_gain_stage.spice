* sample-and-gain stage top
.subckt sc_gain_stage vinp vinn voutp voutn phi1 phi2 hold_req rst_n held ibias
+ trim4 trim3 trim2 trim1 trim0 fast vdda vddd vss

* hold logic and phases
xhold phi1 phi2 hold_req rst_n freeze held vddd vss hold_ctrl_cosim
xphase phi1 phi2 freeze fast phi1e phi1e_b phi1d phi1d_b phi2g phi2g_b fast_b vddd vss phase_gen

* references
xbias ibias vbnc vbp vbpc vcm_x vocm vdda vss bias

* amplifier, xp feeds back from voutp so it is the inverting input
xcore xn xp voutp voutn vbp vbpc vbnc ibias vocm phi1e phi1e_b phi2g phi2g_b fast fast_b vdda vss ota_core

* capacitor network
xsamp vinp vinn xp xn voutp voutn bfp bfn vcm_x phi1e phi1d phi1d_b phi2g phi2g_b vdda vss vddd fast fast_b sampler
xtrim xp xn bfp bfn vocm trim4 trim3 trim2 trim1 trim0 vddd vss trim_array

xwire xp xn voutp voutn bfp bfn phi1d phi1d_b phi2g phi2g_b vss wire_loads
.ends sc_gain_stage
