* folded-cascode ota, pmos input, load-compensated, gain-boosted nmos cascodes
.subckt ota inp inn outp outn vcmfb gcp gcn foldp foldn fref vbp vbpf vbpc vbnc vbn fast fast_b vdda vss

* every mirrored device has an even finger count, because the kit's odd-ng
* branch gives about 30% less current at the same geometry

* tail
xtail tail vbp vdda vdda sg13_lv_pmos w=300u l=0.6u ng=30
* 300 uA, 15x the pmos reference at 1 uA/um
xtailf tail vbpf vdda vdda sg13_lv_pmos w=240u l=0.6u ng=24
* fast section, 0.8 of each device it sits beside, so 1.8x in fast mode at
* the same current density and vdsat

* input pair
xinp foldn inp tail vdda sg13_lv_pmos w=120u l=0.16u ng=24
xinn foldp inn tail vdda sg13_lv_pmos w=120u l=0.16u ng=24
* gm/ID about 18 at 1.35 uA/um; short so the summing node sees little gate
* capacitance, which would raise the sampled noise more than the pair's gm lowers it

* sinks, fixed part and cm-controlled part
xsfp foldp vbn vss vss sg13_lv_nmos w=220u l=2u ng=22
xscp foldp vcmfb vss vss sg13_lv_nmos w=100u l=2u ng=10
xsfn foldn vbn vss vss sg13_lv_nmos w=220u l=2u ng=22
xscn foldn vcmfb vss vss sg13_lv_nmos w=100u l=2u ng=10
xsffp foldp vbnf vss vss sg13_lv_nmos w=176u l=2u ng=16
xscfp foldp vcmf vss vss sg13_lv_nmos w=80u l=2u ng=8
xsffn foldn vbnf vss vss sg13_lv_nmos w=176u l=2u ng=16
xscfn foldn vcmf vss vss sg13_lv_nmos w=80u l=2u ng=8
* fast sections at 0.8, the cm-controlled part too, so the cmfb keeps its
* share of the sink current in both modes
* 320 uA a side, 1.07x the tail; no more, because the sinks' and sources'
* noise grows with their current against the same input pair gm. the tail's
* own vds lifts it to about 325 uA, so at full slew one nmos cascode nearly
* starves, a recovery that the settle bench covers at every corner
* l=2 lowers their gm/ID to about 14 at tt, since their noise current is the largest
* in the ota; the boost holds their drains near 0.2 V, 25 mV above their vdsat
* at ss_hot
* 100 uA of the sink sits on vcmfb, so its gate loads the cmfb caps less

* nmos cascodes, gates driven by the boost amplifiers of ota_core
xncp outp gcp foldp vss sg13_lv_nmos w=240u l=0.5u ng=24
xncn outn gcn foldn vss sg13_lv_nmos w=240u l=0.5u ng=24
* 170 uA at 0.7 uA/um, wide for a low vdsat at the low output extreme (0.34 V
* at 1.08 V); short, because the boost supplies the output resistance

* pmos current sources
xplp srcp vbp vdda vdda sg13_lv_pmos w=160u l=0.6u ng=16
xpln srcn vbp vdda vdda sg13_lv_pmos w=160u l=0.6u ng=16
* 160 uA, 8x the reference; l=0.6 to match it
xplfp srcp vbpf vdda vdda sg13_lv_pmos w=128u l=0.6u ng=16
xplfn srcn vbpf vdda vdda sg13_lv_pmos w=128u l=0.6u ng=16
* fast sections at 0.8

* pmos cascodes
xpcp outp vbpc srcp vdda sg13_lv_pmos w=640u l=1u ng=64
xpcn outn vbpc srcn vdda sg13_lv_pmos w=640u l=1u ng=64
* l=1 for output resistance, which sets the dc gain with the nmos side boosted;
* wide for a low vdsat at the high output extreme (0.74 V at 1.08 V), and near
* the density of the bias cascode xprc, so the sources copy the reference at
* its own vds

* fold-node reference, a copy of the bias cascode diode
xrc vdda vbnc fref vss sg13_lv_nmos w=10u l=1u ng=2
xrs fref vbn vss vss sg13_lv_nmos w=10u l=2u ng=2
* 10 uA at the density of the bias cascode, so the fold nodes sit where the
* bias puts its own cascode drain, near 0.2 V. at 0.3 V the nmos cascodes left
* saturation at the low output swing, and the boost then settled at its own
* slow pole, an 8 ns tail at ss_hot

* gate lines of the fast sections, each at its bias line when fast is high
* and at its rail when low
xfpn vbpf fast vbp vss sg13_lv_nmos w=2u l=0.13u
xfpp vbpf fast_b vbp vdda sg13_lv_pmos w=4u l=0.13u
xfpu vbpf fast vdda vdda sg13_lv_pmos w=2u l=0.13u
xfnn vbnf fast vbn vss sg13_lv_nmos w=2u l=0.13u
xfnp vbnf fast_b vbn vdda sg13_lv_pmos w=4u l=0.13u
xfnd vbnf fast_b vss vss sg13_lv_nmos w=2u l=0.13u
xfcn vcmf fast vcmfb vss sg13_lv_nmos w=1u l=0.13u
xfcp vcmf fast_b vcmfb vdda sg13_lv_pmos w=2u l=0.13u
xfcd vcmf fast_b vss vss sg13_lv_nmos w=1u l=0.13u
* the cmfb gate floats between refreshes, so the switch that is off in each
* mode must leak little. minimum length leaks least here, because the
* threshold falls with length: 0.8 nA at ff_hot against 15 nA for 2u/0.5u,
* which drained the 1 Gohm gate tie of the small-signal decks
.ends ota
