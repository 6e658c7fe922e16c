* FAIT trim DAC: 5-bit binary-weighted current steering at the first post-amplifier stage
.subckt trim_dac vdd vss b0 b1 b2 b3 b4 half iop ion vbn

* bit drivers
xi0 b0n b0 vdd vss trim_dac_inv
xi1 b1n b1 vdd vss trim_dac_inv
xi2 b2n b2 vdd vss trim_dac_inv
xi3 b3n b3 vdd vss trim_dac_inv
xi4 b4n b4 vdd vss trim_dac_inv
xih halfn half vdd vss trim_dac_inv

* steering pairs: a high bit sinks from ion, which lowers the threshold
xa0 ion b0 t0 vss sg13_lv_nmos w=1u l=0.13u
xb0 iop b0n t0 vss sg13_lv_nmos w=1u l=0.13u
xa1 ion b1 t1 vss sg13_lv_nmos w=1u l=0.13u
xb1 iop b1n t1 vss sg13_lv_nmos w=1u l=0.13u
xa2 ion b2 t2 vss sg13_lv_nmos w=1u l=0.13u
xb2 iop b2n t2 vss sg13_lv_nmos w=1u l=0.13u
xa3 ion b3 t3 vss sg13_lv_nmos w=2u l=0.13u
xb3 iop b3n t3 vss sg13_lv_nmos w=2u l=0.13u
xa4 ion b4 t4 vss sg13_lv_nmos w=4u l=0.13u
xb4 iop b4n t4 vss sg13_lv_nmos w=4u l=0.13u
xah ion half th vss sg13_lv_nmos w=1u l=0.13u
xbh iop halfn th vss sg13_lv_nmos w=1u l=0.13u

* half unit, the same width at twice the length
xsh th vbn vss vss sg13_lv_nmos w=1u l=7u

* unit sources, 1u/3.5u each: about 1.4 uA from the 2u/1u reference, which holds the step under
* 0.6 uA when hot with low-end resistors (1u/3u gave 0.56 uA nominal and 0.69 uA with mismatch
* across the MSB at those crossings); the long channel keeps unit mismatch near 4%, and every unit
* is its own instance so that each draws its own mismatch

* bit 0
xs0a t0 vbn vss vss sg13_lv_nmos w=1u l=3.5u

* bit 1
xs1a t1 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs1b t1 vbn vss vss sg13_lv_nmos w=1u l=3.5u

* bit 2
xs2a t2 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs2b t2 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs2c t2 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs2d t2 vbn vss vss sg13_lv_nmos w=1u l=3.5u

* bit 3
xs3a t3 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs3b t3 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs3c t3 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs3d t3 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs3e t3 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs3f t3 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs3g t3 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs3h t3 vbn vss vss sg13_lv_nmos w=1u l=3.5u

* bit 4
xs4a t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4b t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4c t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4d t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4e t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4f t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4g t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4h t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4i t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4j t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4k t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4l t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4m t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4n t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4o t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
xs4p t4 vbn vss vss sg13_lv_nmos w=1u l=3.5u
.ends trim_dac

.subckt trim_dac_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends trim_dac_inv
