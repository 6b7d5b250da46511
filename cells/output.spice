* output latches on vddp and isolation gates on vdd
.subckt output q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ld periph_rst iso dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vddp vdd vss

* load enable complement
xldinv_n ld_n ld vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ effort 4 into sixteen latch gates
xldinv_p ld_n ld vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ effort 4 into sixteen latch gates

* bit slices
xbit0 q0 ld ld_n periph_rst iso dout0 vddp vdd vss output_bit
xbit1 q1 ld ld_n periph_rst iso dout1 vddp vdd vss output_bit
xbit2 q2 ld ld_n periph_rst iso dout2 vddp vdd vss output_bit
xbit3 q3 ld ld_n periph_rst iso dout3 vddp vdd vss output_bit
xbit4 q4 ld ld_n periph_rst iso dout4 vddp vdd vss output_bit
xbit5 q5 ld ld_n periph_rst iso dout5 vddp vdd vss output_bit
xbit6 q6 ld ld_n periph_rst iso dout6 vddp vdd vss output_bit
xbit7 q7 ld ld_n periph_rst iso dout7 vddp vdd vss output_bit
xbit8 q8 ld ld_n periph_rst iso dout8 vddp vdd vss output_bit
xbit9 q9 ld ld_n periph_rst iso dout9 vddp vdd vss output_bit
xbit10 q10 ld ld_n periph_rst iso dout10 vddp vdd vss output_bit
xbit11 q11 ld ld_n periph_rst iso dout11 vddp vdd vss output_bit
xbit12 q12 ld ld_n periph_rst iso dout12 vddp vdd vss output_bit
xbit13 q13 ld ld_n periph_rst iso dout13 vddp vdd vss output_bit
xbit14 q14 ld ld_n periph_rst iso dout14 vddp vdd vss output_bit
xbit15 q15 ld ld_n periph_rst iso dout15 vddp vdd vss output_bit
.ends output
