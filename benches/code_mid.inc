* mid-scale trim code (10000) through the logic's output buffers, reference off
vlogic_hi hi 0 {vdd}
xbuf_b4 b4 hi vdd 0 sg13g2_buf_1
xbuf_b3 b3 0 vdd 0 sg13g2_buf_1
xbuf_b2 b2 0 vdd 0 sg13g2_buf_1
xbuf_b1 b1 0 vdd 0 sg13g2_buf_1
xbuf_b0 b0 0 vdd 0 sg13g2_buf_1
xbuf_half half 0 vdd 0 sg13g2_buf_1
xbuf_ref ref_en 0 vdd 0 sg13g2_buf_1
