* Leytra receive lane from the pads to the tree's first flip-flops

.subckt lane padp padn cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 gi0 gi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 gq0 gq1 iref
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 k2 k2b
+ avdd avss dvdd dvss

* bias and decoupling
xbias iref vbias avdd avss bias
xdecap_a avdd avss decap_avdd
xdecap_d dvdd dvss decap_dvdd

* pads, termination and CTLE
xfe padp padn ctp ctn avdd avss vbias frontend

* clock inputs, interpolators and clock buffers
* The code is held for the whole run, so the interpolators' controls come from the lane's ports and the
* control latches are left out.
xclk cki_p cki_n ckq_p ckq_n
+ thi0 thi1 thi2 thi3 thi4 thi5 thi6 thi7 thi8 thi9 thi10 thi11 thi12 thi13 thi14 thi15 gi0 gi1
+ thq0 thq1 thq2 thq3 thq4 thq5 thq6 thq7 thq8 thq9 thq10 thq11 thq12 thq13 thq14 thq15 gq0 gq1
+ pi_i_p pi_i_n pi_q_p pi_q_n ckd_p ckd_n avdd avss dvdd dvss vbias clock_path_static

* samplers and retimer
xquad ctp ctn pi_i_p pi_i_n pi_q_p pi_q_n d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd avss vbias sampler_quad
xret d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n r0p r0n s0p s0n r1p r1n s1p s1n avdd avss vbias retimer

* 8 to 2 Gb/s
xdes r0p r0n s0p s0n r1p r1n s1p s1n ckd_p ckd_n
+ o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n
+ c2p c2n avdd avss vbias deserializer

* converters
xconv0 o0p o0n t0 avdd avss dvdd dvss vbias cml_to_cmos
xconv1 o1p o1n t1 avdd avss dvdd dvss vbias cml_to_cmos
xconv2 o2p o2n t2 avdd avss dvdd dvss vbias cml_to_cmos
xconv3 o3p o3n t3 avdd avss dvdd dvss vbias cml_to_cmos
xconv4 o4p o4n t4 avdd avss dvdd dvss vbias cml_to_cmos
xconv5 o5p o5n t5 avdd avss dvdd dvss vbias cml_to_cmos
xconv6 o6p o6n t6 avdd avss dvdd dvss vbias cml_to_cmos
xconv7 o7p o7n t7 avdd avss dvdd dvss vbias cml_to_cmos
xconv8 o8p o8n t8 avdd avss dvdd dvss vbias cml_to_cmos
xconv9 o9p o9n t9 avdd avss dvdd dvss vbias cml_to_cmos
xconv10 o10p o10n t10 avdd avss dvdd dvss vbias cml_to_cmos
xconv11 o11p o11n t11 avdd avss dvdd dvss vbias cml_to_cmos
xconv12 o12p o12n t12 avdd avss dvdd dvss vbias cml_to_cmos
xconv13 o13p o13n t13 avdd avss dvdd dvss vbias cml_to_cmos
xconv14 o14p o14n t14 avdd avss dvdd dvss vbias cml_to_cmos
xconv15 o15p o15n t15 avdd avss dvdd dvss vbias cml_to_cmos
xconvck c2p c2n tck avdd avss dvdd dvss vbias cml_to_cmos

* first flip-flops of the tree
xfirst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tck f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 k2 k2b dvdd dvss tree_first

.ends lane
