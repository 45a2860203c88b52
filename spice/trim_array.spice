* 5-bit binary trim of cf, unit caps on the cf top plates
.subckt trim_unit xp xn up un
xcp xp up cap_cmim w=1.623u l=1.623u mm_ok=1
xcn xn un cap_cmim w=1.623u l=1.623u mm_ok=1
* cu 4.21 fF, cs/427.5, so codes 0 and 31 give 2.039 and 1.966 at tt
.ends trim_unit

.subckt trim_switch up un bfp bfn vocm bit vddd vss
xinvp bit_b bit vddd vddd sg13_lv_pmos w=1u l=0.13u
xinvn bit_b bit vss vss sg13_lv_nmos w=0.5u l=0.13u

* selected, unit follows the cf bottom plate
xonp up bit bfp vss sg13_lv_nmos w=2u l=0.3u ng=2 $ 7 kohm at ss_cold over the output range, 0.3 um gives the least ron*c
xopp up bit_b bfp vddd sg13_lv_pmos w=4u l=0.3u ng=2 $ twice the nmos
xonn un bit bfn vss sg13_lv_nmos w=2u l=0.3u ng=2 $ as xonp
xopn un bit_b bfn vddd sg13_lv_pmos w=4u l=0.3u ng=2 $ as xopp

* idle, unit parked on vocm
xfnp up bit_b vocm vss sg13_lv_nmos w=2u l=0.3u ng=2 $ as xonp, vocm sits mid-rail
xfpp up bit vocm vddd sg13_lv_pmos w=4u l=0.3u ng=2 $ as xopp
xfnn un bit_b vocm vss sg13_lv_nmos w=2u l=0.3u ng=2 $ as xonp
xfpn un bit vocm vddd sg13_lv_pmos w=4u l=0.3u ng=2 $ as xopp
.ends trim_switch

.subckt trim_array xp xn bfp bfn vocm trim4 trim3 trim2 trim1 trim0 vddd vss
xs0 u0p u0n bfp bfn vocm trim0 vddd vss trim_switch
xu0 xp xn u0p u0n trim_unit

xs1 u1p u1n bfp bfn vocm trim1 vddd vss trim_switch
xu1_0 xp xn u1p u1n trim_unit
xu1_1 xp xn u1p u1n trim_unit

xs2 u2p u2n bfp bfn vocm trim2 vddd vss trim_switch
xu2_0 xp xn u2p u2n trim_unit
xu2_1 xp xn u2p u2n trim_unit
xu2_2 xp xn u2p u2n trim_unit
xu2_3 xp xn u2p u2n trim_unit

xs3 u3p u3n bfp bfn vocm trim3 vddd vss trim_switch
xu3_0 xp xn u3p u3n trim_unit
xu3_1 xp xn u3p u3n trim_unit
xu3_2 xp xn u3p u3n trim_unit
xu3_3 xp xn u3p u3n trim_unit
xu3_4 xp xn u3p u3n trim_unit
xu3_5 xp xn u3p u3n trim_unit
xu3_6 xp xn u3p u3n trim_unit
xu3_7 xp xn u3p u3n trim_unit

xs4 u4p u4n bfp bfn vocm trim4 vddd vss trim_switch
xu4_0 xp xn u4p u4n trim_unit
xu4_1 xp xn u4p u4n trim_unit
xu4_2 xp xn u4p u4n trim_unit
xu4_3 xp xn u4p u4n trim_unit
xu4_4 xp xn u4p u4n trim_unit
xu4_5 xp xn u4p u4n trim_unit
xu4_6 xp xn u4p u4n trim_unit
xu4_7 xp xn u4p u4n trim_unit
xu4_8 xp xn u4p u4n trim_unit
xu4_9 xp xn u4p u4n trim_unit
xu4_10 xp xn u4p u4n trim_unit
xu4_11 xp xn u4p u4n trim_unit
xu4_12 xp xn u4p u4n trim_unit
xu4_13 xp xn u4p u4n trim_unit
xu4_14 xp xn u4p u4n trim_unit
xu4_15 xp xn u4p u4n trim_unit
.ends trim_array
