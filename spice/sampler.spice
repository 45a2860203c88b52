* constant-vgs switch, gate at node a plus vddd while phi is high
* the bulk stays on vss, so the gate is a plus vddd above it while the
* channel is inverted; gate to channel stays at vddd
.subckt boot_switch a b phi phi_b vddd vss
xsw b gate a vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 215 ohm at ss_cold; ron rises steeply as the boost loses a tenth to the gate node
xcb top bottom cap_cmim w=14.2u l=14.2u mm_ok=1 $ 300 fF, ten times the gate node so vgs stays near 0.9 vddd

* boost capacitor recharged to vddd while off
xna bottom phi_b vss vss sg13_lv_nmos w=1u l=0.13u $ bottom plate to vss
xpb top gate vddd top sg13_lv_pmos w=1u l=0.13u $ well on the top plate, which is the highest node while on

* capacitor across gate and a while on
xnc bottom gate a vss sg13_lv_nmos w=2u l=0.13u $ twice xna so the bottom plate dips less below vss at turn-on
xpe gate pgate top top sg13_lv_pmos w=2u l=0.13u $ top plate to the gate
xph pgate phi vddd vddd sg13_lv_pmos w=1u l=0.13u $ keeps xpe off while phi is low
xnh0 pgate phi bottom vss sg13_lv_nmos w=1u l=0.13u $ starts xpe while the bottom plate is still at vss
xnh1 pgate gate bottom vss sg13_lv_nmos w=1u l=0.13u $ then holds xpe's gate at a, so its vgs is vddd

* gate discharge
* xnd1 cascodes xnd2 and xpx parks their node at vddd while on, so no pair
* of terminals sees more than vddd with the gate at a plus vddd
xnd1 gate vddd mid vss sg13_lv_nmos w=4u l=0.13u $ eight times xnd2 so it drops little while the gate falls
xnd2 mid phi_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ gate below 0.2 V in 0.55 ns at ss_cold, inside the 2 ns gap
xpx mid phi_b vddd vddd sg13_lv_pmos w=1u l=0.13u $ parks the cascode node at vddd
.ends boot_switch

* flip-around sampling network, bottom-plate sampled
.subckt sampler vinp vinn xp xn outp outn bfp bfn vcm_x phi1e phi1d phi1d_b phi2 phi2_b vdda vss vddd fast fast_b

* sampling and feedback caps
xcsp xp bsp cap_cmim w=34.588u l=34.588u mm_ok=1 $ 1.8 pF for 106 uVrms at 85 C, where 1.2 pF gave 117.8; settles 2 ns later at ss_hot
xcsn xn bsn cap_cmim w=34.588u l=34.588u mm_ok=1 $ as xcsp
xcfp xp bfp cap_cmim w=33.901u l=33.901u mm_ok=1 $ 1.729 pF = cs - 16.8 cu, so code 16 gives 2.000 at tt after the 0.09% loss of the loop gain
xcfn xn bfn cap_cmim w=33.901u l=33.901u mm_ok=1 $ as xcfp

* fast-mode gain unit, a part of cs while fast is high
* the fast mode's lower loop gain takes 0.045% to 0.074% off the gain over the
* corners with the code trimmed at 10 MS/s; 2.2 fF on cs gives back 0.06%
xcgp xp gfp cap_cmim w=1.15u l=1.15u mm_ok=1 $ the kit's smallest mim, 1.3 um2
xcgn xn gfn cap_cmim w=1.15u l=1.15u mm_ok=1 $ as xcgp
xgsp gfp fast bsp vss sg13_lv_nmos w=1u l=0.13u $ 2 fF needs no width
xgpp gfp fast_b bsp vdda sg13_lv_pmos w=2u l=0.13u $ the nmos alone barely conducts near mid-rail at ss_cold
xgsn gfn fast bsn vss sg13_lv_nmos w=1u l=0.13u $ as xgsp
xgpn gfn fast_b bsn vdda sg13_lv_pmos w=2u l=0.13u $ as xgpp
xgdp gfp fast_b vss vss sg13_lv_nmos w=1u l=0.13u $ parked on vss in the 10 MS/s mode
xgdn gfn fast_b vss vss sg13_lv_nmos w=1u l=0.13u $ as xgdp

* input tgs, phi1d
xisnp vinp phi1d bsp vss sg13_lv_nmos w=32u l=0.3u ng=4 $ half the 0.9 kohm of a 16 um tg at ss_cold near vdd/2; 16 um left 0.32 mV of the previous sample at ss_cold with 1.8 pF (design failures)
xispp vinp phi1d_b bsp vdda sg13_lv_pmos w=64u l=0.3u ng=8 $ twice the nmos
xifnp vinp phi1d bfp vss sg13_lv_nmos w=32u l=0.3u ng=4 $ as xisnp
xifpp vinp phi1d_b bfp vdda sg13_lv_pmos w=64u l=0.3u ng=8 $ as xispp
xisnn vinn phi1d bsn vss sg13_lv_nmos w=32u l=0.3u ng=4 $ as xisnp
xispn vinn phi1d_b bsn vdda sg13_lv_pmos w=64u l=0.3u ng=8 $ as xispp
xifnn vinn phi1d bfn vss sg13_lv_nmos w=32u l=0.3u ng=4 $ as xisnp
xifpn vinn phi1d_b bfn vdda sg13_lv_pmos w=64u l=0.3u ng=8 $ as xispp

* top-plate switches, phi1e
xtp xp phi1e vcm_x vss sg13_lv_nmos w=16u l=0.13u ng=4 $ half the 220 ohm of an 8 um switch at ss_cold up to 0.25 V, in series with cs and cf in phi1; shortest for the least injection
xtn xn phi1e vcm_x vss sg13_lv_nmos w=16u l=0.13u ng=4 $ as xtp

* phase 2, cs plates shorted and cf flipped to the outputs
* a tg of 400 ohm near mid-rail at ss_cold would put over 0.3 pF on each
* node, so these are bootstrapped nmos switches
xsh bsp bsn phi2 phi2_b vddd vss boot_switch
xfp bfp outp phi2 phi2_b vddd vss boot_switch
xfn bfn outn phi2 phi2_b vddd vss boot_switch
.ends sampler
