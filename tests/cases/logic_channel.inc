* Channel model parameters for the logic testbench: the card of the tt model run of
* 2026-12-21 03:03 UTC (signoff sim signoff/fait.toml model --corner tt), without its offset
.param vin_dc=0.780824 r_in=75.016 rt=4823.8 f_tia=4.62308e+08
.param gain=5.36984 f_post=8.74334e+08 v_lim=0.606204 v_cm=0.905528
.param in_white=2.22279e-12 en=1.05099e-09 cin=2.3e-12
.param i_top=1.5435e-05 w4=5.89006e-06 w3=2.94854e-06 w2=1.47458e-06
.param w1=7.43563e-07 w0=3.74253e-07 w_half=2.10141e-07
.param v_hyst=0.101875 v_sharp=10e-3 t_disc=0.5e-9
