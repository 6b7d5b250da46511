* row decoder: predecoders and 16 decoder rows
.subckt row_decoder al0 al1 al2 al3 wl_en cut clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd vss
xpredecoder al0 al1 al2 al3 wl_en cut pl0_n pl1_n pl2_n pl3_n ph0_n ph1_n ph2_n ph3_n vwl vddp vdd vss predecoder

* rows, each on one high and one low predecode line
xrow0 ph0_n pl0_n cut vwl clamp wl0 vddp vdd vss decoder_row
xrow1 ph0_n pl1_n cut vwl clamp wl1 vddp vdd vss decoder_row
xrow2 ph0_n pl2_n cut vwl clamp wl2 vddp vdd vss decoder_row
xrow3 ph0_n pl3_n cut vwl clamp wl3 vddp vdd vss decoder_row
xrow4 ph1_n pl0_n cut vwl clamp wl4 vddp vdd vss decoder_row
xrow5 ph1_n pl1_n cut vwl clamp wl5 vddp vdd vss decoder_row
xrow6 ph1_n pl2_n cut vwl clamp wl6 vddp vdd vss decoder_row
xrow7 ph1_n pl3_n cut vwl clamp wl7 vddp vdd vss decoder_row
xrow8 ph2_n pl0_n cut vwl clamp wl8 vddp vdd vss decoder_row
xrow9 ph2_n pl1_n cut vwl clamp wl9 vddp vdd vss decoder_row
xrow10 ph2_n pl2_n cut vwl clamp wl10 vddp vdd vss decoder_row
xrow11 ph2_n pl3_n cut vwl clamp wl11 vddp vdd vss decoder_row
xrow12 ph3_n pl0_n cut vwl clamp wl12 vddp vdd vss decoder_row
xrow13 ph3_n pl1_n cut vwl clamp wl13 vddp vdd vss decoder_row
xrow14 ph3_n pl2_n cut vwl clamp wl14 vddp vdd vss decoder_row
xrow15 ph3_n pl3_n cut vwl clamp wl15 vddp vdd vss decoder_row
.ends row_decoder
