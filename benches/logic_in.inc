* clock and logic inputs, each through a kit cell at the bench's own logic supply vdlb
Xbck clk ck_s vdlb 0 sg13g2_inv_1
Xben en en_s vdlb 0 sg13g2_buf_1
Xbrst rst_n rst_s vdlb 0 sg13g2_buf_1
Xbtm1 tm1 tm1_s vdlb 0 sg13g2_buf_1
Xbtm0 tm0 tm0_s vdlb 0 sg13g2_buf_1
Xbne ne ne_s vdlb 0 sg13g2_buf_1
