* folded-cascode ota, pmos input, load-compensated, gain-boosted nmos cascodes
.subckt ota inp inn outp outn vcmfb gcp gcn foldp foldn fref vbp vbpc vbnc vbn vdda vss

* every mirrored device has an even finger count, because the kit's odd-ng
* branch gives about 30% less current at the same geometry

* tail
xtail tail vbp vdda vdda sg13_lv_pmos w=300u l=0.6u ng=30
* 300 uA, 15x the pmos reference at 1 uA/um

* input pair
xinp foldn inp tail vdda sg13_lv_pmos w=120u l=0.26u ng=24
xinn foldp inn tail vdda sg13_lv_pmos w=120u l=0.26u ng=24
* gm/ID about 15 at 1.25 uA/um; short so the summing node sees little gate
* capacitance, which would raise the sampled noise more than the pair's gm lowers it

* sinks, fixed part and cm-controlled part
xsfp foldp vbn vss vss sg13_lv_nmos w=280u l=2u ng=28
xscp foldp vcmfb vss vss sg13_lv_nmos w=100u l=2u ng=10
xsfn foldn vbn vss vss sg13_lv_nmos w=280u l=2u ng=28
xscn foldn vcmfb vss vss sg13_lv_nmos w=100u l=2u ng=10
* 380 uA a side, 1.27x the tail so no cascode starves at full slew
* l=2 lowers their gm/ID to about 13, since their noise current is the largest
* in the ota; the boost holds their drains near 0.24 V, at least 50 mV above
* their vdsat (0.17 V at 85 C)
* a quarter of the sink sits on vcmfb, so its gate loads the cmfb caps less

* nmos cascodes, gates driven by the boost amplifiers of ota_core
xncp outp gcp foldp vss sg13_lv_nmos w=120u l=0.5u ng=12
xncn outn gcn foldn vss sg13_lv_nmos w=120u l=0.5u ng=12
* 230 uA at 1.9 uA/um; short, because the boost supplies the output
* resistance, so the gate load and the fold-node capacitance stay small

* pmos current sources
xplp srcp vbp vdda vdda sg13_lv_pmos w=220u l=0.6u ng=22
xpln srcn vbp vdda vdda sg13_lv_pmos w=220u l=0.6u ng=22
* 220 uA, 11x the reference; l=0.6 to match it

* pmos cascodes
xpcp outp vbpc srcp vdda sg13_lv_pmos w=320u l=1u ng=32
xpcn outn vbpc srcn vdda sg13_lv_pmos w=320u l=1u ng=32
* l=1 for output resistance, which sets the dc gain with the nmos side boosted;
* 8x the bias diode's w/l at 11x its current, so srcp sits about 10 mV above
* the diode's source at tt

* fold-node reference, below the bias cascode diode
xrc vdda vbnc fref vss sg13_lv_nmos w=5u l=1u ng=2
xrs fref vbn vss vss sg13_lv_nmos w=10u l=2u ng=2
* 10 uA at twice the density of the bias cascode, so the fold nodes sit
* near 0.24 V. at the bias cascode's level (0.3 V at ss_hot) the nmos cascodes
* left saturation below about 0.46 V of output, and the boost then settled at
* its own slow pole, an 8 ns tail
.ends ota
