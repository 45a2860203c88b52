* gain-boost amplifier of one nmos cascode gate, pmos input for the low fold node
.subckt boost fold ref out vbp vbpf vdda vss

* tail
xbt tail vbp vdda vdda sg13_lv_pmos w=80u l=0.6u ng=8
* 80 uA, 4x the reference
xbtf tail vbpf vdda vdda sg13_lv_pmos w=64u l=0.6u ng=8
* fast section at the ota's ratio, so the boost keeps its bandwidth above
* the faster main loop

* input pair
xbr diode ref tail vdda sg13_lv_pmos w=16u l=1u ng=2
xbf out fold tail vdda sg13_lv_pmos w=16u l=1u ng=2
* wide enough that the tail keeps 0.13 V at the slow corners

* mirror load
xbd diode diode vss vss sg13_lv_nmos w=4u l=1u ng=2
xbo out diode vss vss sg13_lv_nmos w=4u l=1u ng=2
* narrow so the diode sits near 0.5 V, well below the cascode gate range

* the output carries no added capacitor. one would slow the boost and cut
* the noise that it forces onto the fold node, but 0.5 pF gave 46.2 ns of
* settling at ss_hot
.ends boost
