* Channel model card with binary weights of 0.4 uA, written by hand for the tests
.model channel_model fait_channel
+ rt=10e3 gain=5 v_lim=0.5 v_hyst=0.2
+ i_top=15e-6
+ w4=6.4e-6 w3=3.2e-6 w2=1.6e-6
+ w1=0.8e-6 w0=0.4e-6 w_half=0.2e-6
