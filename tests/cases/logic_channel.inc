* Channel model parameters for the logic testbench: round values near the channel at tt
.param vin_dc=0.85 r_in=100 rt=3e3 f_tia=400e6 gain=8 f_post=600e6 v_lim=0.6 v_cm=0.7
.param in_white=2e-12 en=1e-9 cin=2.5e-12
.param i_top=15.3e-6 w4=5.3e-6 w3=2.65e-6 w2=1.33e-6 w1=0.66e-6 w0=0.33e-6 w_half=0.165e-6
.param v_hyst=0.1 v_sharp=0.01 t_disc=0.5e-9

