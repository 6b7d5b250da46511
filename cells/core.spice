* array core: row decoder, replica column, 16 columns and their output bits, as drawn by abutment
.subckt core al0 al1 al2 al3 wl_en cut clamp pre_n hold_n we_en sae rtrip rwl d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ld ld_n periph_rst iso dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vddp vss
xdecoder al0 al1 al2 al3 wl_en cut clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd vss row_decoder
xreplica wl_en pre_n clamp rtrip rwl vdd vddp vss replica

* columns
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d0 sae q0 vdd vddp vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d1 sae q1 vdd vddp vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d2 sae q2 vdd vddp vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d3 sae q3 vdd vddp vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d4 sae q4 vdd vddp vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d5 sae q5 vdd vddp vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d6 sae q6 vdd vddp vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d7 sae q7 vdd vddp vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d8 sae q8 vdd vddp vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d9 sae q9 vdd vddp vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d10 sae q10 vdd vddp vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d11 sae q11 vdd vddp vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d12 sae q12 vdd vddp vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d13 sae q13 vdd vddp vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d14 sae q14 vdd vddp vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n hold_n we_en d15 sae q15 vdd vddp vss column

* output bits, one under each column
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
.ends core
