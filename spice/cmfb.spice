* switched-capacitor common-mode feedback
.subckt cmfb outp outn vcmfb vocm vbn phi1 phi1_b phi2 phi2_b vdda vss

* sensing caps
xccp outp vcmfb cap_cmim w=11.5u l=11.5u mm_ok=1
xccn outn vcmfb cap_cmim w=11.5u l=11.5u mm_ok=1
* 200 fF each, against about 2.5 pF of sink gate on vcmfb at tt

* refresh caps
xcrp rtp rbp cap_cmim w=8u l=8u mm_ok=1
xcrn rtn rbn cap_cmim w=8u l=8u mm_ok=1
* 96 fF each, so a cm error decays in about ten cycles

* phi1, refresh to vocm and vbn
xs1tp rtp phi1 vocm vss sg13_lv_nmos w=1u l=0.13u
xs1tpp rtp phi1_b vocm vdda sg13_lv_pmos w=2u l=0.13u
xs1bp rbp phi1 vbn vss sg13_lv_nmos w=1u l=0.13u
xs1bpp rbp phi1_b vbn vdda sg13_lv_pmos w=2u l=0.13u
xs1tn rtn phi1 vocm vss sg13_lv_nmos w=1u l=0.13u
xs1tnp rtn phi1_b vocm vdda sg13_lv_pmos w=2u l=0.13u
xs1bn rbn phi1 vbn vss sg13_lv_nmos w=1u l=0.13u
xs1bnp rbn phi1_b vbn vdda sg13_lv_pmos w=2u l=0.13u

* phi2, refresh caps across the sensing caps
xs2tp rtp phi2 outp vss sg13_lv_nmos w=1u l=0.13u
xs2tpp rtp phi2_b outp vdda sg13_lv_pmos w=2u l=0.13u
xs2bp rbp phi2 vcmfb vss sg13_lv_nmos w=1u l=0.13u
xs2bpp rbp phi2_b vcmfb vdda sg13_lv_pmos w=2u l=0.13u
xs2tn rtn phi2 outn vss sg13_lv_nmos w=1u l=0.13u
xs2tnp rtn phi2_b outn vdda sg13_lv_pmos w=2u l=0.13u
xs2bn rbn phi2 vcmfb vss sg13_lv_nmos w=1u l=0.13u
xs2bnp rbn phi2_b vcmfb vdda sg13_lv_pmos w=2u l=0.13u
* minimum tgs: a 96 fF refresh cap needs only about 50 kohm over a 48 ns phase
.ends cmfb
