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
