* Clock path from the bench phases to the PI outputs and the divider clock

.subckt clock_path cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 gi0 gi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 gq0 gq1 wclk
+ pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n avdd avss dvdd dvss vbias

* input buffers
xin_i cki_p cki_n bi_p bi_n avdd avss vbias clock_input
xin_q ckq_p ckq_n bq_p bq_n avdd avss vbias clock_input

* interpolators
xpi_i bi_p bi_n bq_p bq_n thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 gi0 gi1 wclk pi_i_p pi_i_n avdd avss dvdd dvss vbias pi_slice
xpi_q bi_p bi_n bq_p bq_n thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 gq0 gq1 wclk pi_q_p pi_q_n avdd avss dvdd dvss vbias pi_slice

* divider buffer and its twin
* The Q slice drives a dummy buffer loaded like the divider input, so both slices see the same load.
xbuf_i pi_i_p pi_i_n ckd_p ckd_n avdd avss vbias clock_buffer
xbuf_q pi_q_p pi_q_n dummy_p dummy_n avdd avss vbias clock_buffer
xload_q dummy_p dummy_n dummy_kp dummy_kn avdd avss vbias clock_follower units=2

.ends

* Same path with the controls held at CMOS levels, for benches that keep one code for the whole run. The kit's
* standard cells make the complements that the slice's control latches would give, and the controls themselves
* stand in for the slice's select drivers.
.subckt clock_path_static cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 gi0 gi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 gq0 gq1
+ pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n avdd avss dvdd dvss vbias

* input buffers
xin_i cki_p cki_n bi_p bi_n avdd avss vbias clock_input
xin_q ckq_p ckq_n bq_p bq_n avdd avss vbias clock_input

* control levels
xinv_thi0 thbi0 thi0 dvdd dvss sg13g2_inv_2
xinv_thi1 thbi1 thi1 dvdd dvss sg13g2_inv_2
xinv_thi2 thbi2 thi2 dvdd dvss sg13g2_inv_2
xinv_thi3 thbi3 thi3 dvdd dvss sg13g2_inv_2
xinv_thi4 thbi4 thi4 dvdd dvss sg13g2_inv_2
xinv_thi5 thbi5 thi5 dvdd dvss sg13g2_inv_2
xinv_thi6 thbi6 thi6 dvdd dvss sg13g2_inv_2
xinv_thi7 thbi7 thi7 dvdd dvss sg13g2_inv_2
xinv_thi8 thbi8 thi8 dvdd dvss sg13g2_inv_2
xinv_thi9 thbi9 thi9 dvdd dvss sg13g2_inv_2
xinv_thi10 thbi10 thi10 dvdd dvss sg13g2_inv_2
xinv_thi11 thbi11 thi11 dvdd dvss sg13g2_inv_2
xinv_thi12 thbi12 thi12 dvdd dvss sg13g2_inv_2
xinv_thi13 thbi13 thi13 dvdd dvss sg13g2_inv_2
xinv_thi14 thbi14 thi14 dvdd dvss sg13g2_inv_2
xinv_thi15 thbi15 thi15 dvdd dvss sg13g2_inv_2
xbuf_gi0 gti0 gi0 dvdd dvss sg13g2_buf_1
xinv_gi0 gbi0 gi0 dvdd dvss sg13g2_inv_2
xbuf_gi1 gti1 gi1 dvdd dvss sg13g2_buf_1
xinv_gi1 gbi1 gi1 dvdd dvss sg13g2_inv_2
xinv_thq0 thbq0 thq0 dvdd dvss sg13g2_inv_2
xinv_thq1 thbq1 thq1 dvdd dvss sg13g2_inv_2
xinv_thq2 thbq2 thq2 dvdd dvss sg13g2_inv_2
xinv_thq3 thbq3 thq3 dvdd dvss sg13g2_inv_2
xinv_thq4 thbq4 thq4 dvdd dvss sg13g2_inv_2
xinv_thq5 thbq5 thq5 dvdd dvss sg13g2_inv_2
xinv_thq6 thbq6 thq6 dvdd dvss sg13g2_inv_2
xinv_thq7 thbq7 thq7 dvdd dvss sg13g2_inv_2
xinv_thq8 thbq8 thq8 dvdd dvss sg13g2_inv_2
xinv_thq9 thbq9 thq9 dvdd dvss sg13g2_inv_2
xinv_thq10 thbq10 thq10 dvdd dvss sg13g2_inv_2
xinv_thq11 thbq11 thq11 dvdd dvss sg13g2_inv_2
xinv_thq12 thbq12 thq12 dvdd dvss sg13g2_inv_2
xinv_thq13 thbq13 thq13 dvdd dvss sg13g2_inv_2
xinv_thq14 thbq14 thq14 dvdd dvss sg13g2_inv_2
xinv_thq15 thbq15 thq15 dvdd dvss sg13g2_inv_2
xbuf_gq0 gtq0 gq0 dvdd dvss sg13g2_buf_1
xinv_gq0 gbq0 gq0 dvdd dvss sg13g2_inv_2
xbuf_gq1 gtq1 gq1 dvdd dvss sg13g2_buf_1
xinv_gq1 gbq1 gq1 dvdd dvss sg13g2_inv_2

* interpolators
xpi_i bi_p bi_n bq_p bq_n thbi0 thbi1 thbi2 thbi3 thbi4 thbi5 thbi6 thbi7 thbi8 thbi9 thbi10 thbi11 thbi12 thbi13 thbi14 thbi15 thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 gti0 gbi0 gti1 gbi1 pi_i_p pi_i_n avdd avss dvdd dvss vbias pi_core
xpi_q bi_p bi_n bq_p bq_n thbq0 thbq1 thbq2 thbq3 thbq4 thbq5 thbq6 thbq7 thbq8 thbq9 thbq10 thbq11 thbq12 thbq13 thbq14 thbq15 thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 gtq0 gbq0 gtq1 gbq1 pi_q_p pi_q_n avdd avss dvdd dvss vbias pi_core

* divider buffer and its twin
xbuf_i pi_i_p pi_i_n ckd_p ckd_n avdd avss vbias clock_buffer
xbuf_q pi_q_p pi_q_n dummy_p dummy_n avdd avss vbias clock_buffer
xload_q dummy_p dummy_n dummy_kp dummy_kn avdd avss vbias clock_follower units=2

.ends
