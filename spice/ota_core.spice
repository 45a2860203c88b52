* ota with its gain-boost amplifiers and common-mode feedback, the drawn cell
.subckt ota_core inp inn outp outn vbp vbpc vbnc vbn vocm phi1 phi1_b phi2 phi2_b fast fast_b vdda vss
xota inp inn outp outn vcmfb gcp gcn foldp foldn fref vbp vbpf vbpc vbnc vbn fast fast_b vdda vss ota
xboostp foldp fref gcp vbp vbpf vdda vss boost
xboostn foldn fref gcn vbp vbpf vdda vss boost
xcmfb outp outn vcmfb vocm vbn phi1 phi1_b phi2 phi2_b vdda vss cmfb
.ends ota_core
