* Channel model card with a SPICE suffix on w0
.model channel_model fait_channel
+ rt=10e3 gain=5 v_lim=0.5 v_hyst=0.2
+ i_top=15e-6
+ w4=6.4e-6 w3=3.2e-6 w2=1.6e-6
+ w1=0.8e-6 w0=0.4u w_half=0.2e-6
