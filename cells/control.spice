* periphery control and access timing
.subckt control pclk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rtrip rwl periph_rst al0 al1 al2 al3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wl_en pre_n we_en sae cut ld ld_n vddp vdd vss

* latch clocks
xckn_n ck_n pclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 22 latch gates and 20 fF
xckn_p ck_n pclk vddp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 22 latch gates and 20 fF
xck_n ck ck_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 22 latch gates and 20 fF
xck_p ck ck_n vddp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 22 latch gates and 20 fF

* input latches, transparent while pclk is low
xce ce ck ck_n ce_sn vddp vdd vss input_latch
xwe we ck ck_n we_sn vddp vdd vss input_latch
xa0 a0 ck ck_n a0_sn vddp vdd vss input_latch
xa1 a1 ck ck_n a1_sn vddp vdd vss input_latch
xa2 a2 ck ck_n a2_sn vddp vdd vss input_latch
xa3 a3 ck ck_n a3_sn vddp vdd vss input_latch
xdin0 din0 ck ck_n din0_sn vddp vdd vss input_latch
xdin1 din1 ck ck_n din1_sn vddp vdd vss input_latch
xdin2 din2 ck ck_n din2_sn vddp vdd vss input_latch
xdin3 din3 ck ck_n din3_sn vddp vdd vss input_latch
xdin4 din4 ck ck_n din4_sn vddp vdd vss input_latch
xdin5 din5 ck ck_n din5_sn vddp vdd vss input_latch
xdin6 din6 ck ck_n din6_sn vddp vdd vss input_latch
xdin7 din7 ck ck_n din7_sn vddp vdd vss input_latch
xdin8 din8 ck ck_n din8_sn vddp vdd vss input_latch
xdin9 din9 ck ck_n din9_sn vddp vdd vss input_latch
xdin10 din10 ck ck_n din10_sn vddp vdd vss input_latch
xdin11 din11 ck ck_n din11_sn vddp vdd vss input_latch
xdin12 din12 ck ck_n din12_sn vddp vdd vss input_latch
xdin13 din13 ck ck_n din13_sn vddp vdd vss input_latch
xdin14 din14 ck ck_n din14_sn vddp vdd vss input_latch
xdin15 din15 ck ck_n din15_sn vddp vdd vss input_latch

* ce output, cleared by periph_rst
xce_o1 ce_om ce_sn vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xce_o2 ce_l periph_rst ce_om vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xce_o3 ce_l ce_sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xce_o4 ce_l periph_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears ce in power-down

* we output
xwe_o_n we_l we_sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwe_o_p we_l we_sn vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* address outputs
xa0_o_n al0 a0_sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three predecoder inputs
xa0_o_p al0 a0_sn vddp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three predecoder inputs
xa1_o_n al1 a1_sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three predecoder inputs
xa1_o_p al1 a1_sn vddp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three predecoder inputs
xa2_o_n al2 a2_sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three predecoder inputs
xa2_o_p al2 a2_sn vddp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three predecoder inputs
xa3_o_n al3 a3_sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three predecoder inputs
xa3_o_p al3 a3_sn vddp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three predecoder inputs

* data outputs
xdin0_o din0_sn d0 vddp vdd vss data_buffer
xdin1_o din1_sn d1 vddp vdd vss data_buffer
xdin2_o din2_sn d2 vddp vdd vss data_buffer
xdin3_o din3_sn d3 vddp vdd vss data_buffer
xdin4_o din4_sn d4 vddp vdd vss data_buffer
xdin5_o din5_sn d5 vddp vdd vss data_buffer
xdin6_o din6_sn d6 vddp vdd vss data_buffer
xdin7_o din7_sn d7 vddp vdd vss data_buffer
xdin8_o din8_sn d8 vddp vdd vss data_buffer
xdin9_o din9_sn d9 vddp vdd vss data_buffer
xdin10_o din10_sn d10 vddp vdd vss data_buffer
xdin11_o din11_sn d11 vddp vdd vss data_buffer
xdin12_o din12_sn d12 vddp vdd vss data_buffer
xdin13_o din13_sn d13 vddp vdd vss data_buffer
xdin14_o din14_sn d14 vddp vdd vss data_buffer
xdin15_o din15_sn d15 vddp vdd vss data_buffer

* set pulse, from the rising pclk edge while ce is latched high
xpd1_n pd1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
xpd1_p pd1 ck vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
xpd2_n pd2 pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
xpd2_p pd2 pd1 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
xpd3_n pclk_late_n pd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
xpd3_p pclk_late_n pd2 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
xset_n1 set_n pclk set_m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, pclk last
xset_n2 set_m1 pclk_late_n set_m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xset_n3 set_m2 ce_l vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xset_p1 set_n pclk vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xset_p2 set_n pclk_late_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xset_p3 set_n ce_l vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* access latch, NAND pair
xacc_p1 acc set_n vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ rise starts the access
xacc_p2 acc acc_b vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only
xacc_n1 acc set_n acc_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xacc_n2 acc_m acc_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xaccb_p1 acc_b acc vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xaccb_p2 acc_b rst_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset ends the access
xaccb_n1 acc_b acc accb_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xaccb_n2 accb_m rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series

* reset from the replica trip, or from periph_rst
xrst_p1 rst_m periph_rst vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xrst_p2 rst_n rtrip rst_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xrst_n1 rst_n rtrip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrst_n2 rst_n periph_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* sae delayed, for the output load
xsd1_n sae_dn sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsd1_p sae_dn sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xsd2_n sae_d sae_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsd2_p sae_d sae_dn vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* wl_en driver
* sae_a also removes wl_en, which ends a write's wordline and the replica's own.
xwle1_na wl_en_n acc wle_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, effort 3
xwle1_ns wle_m sae_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, effort 3
xwle1_pa wl_en_n acc vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ effort 3
xwle1_ps wl_en_n sae_a vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ effort 3
xwle2_n wl_en wl_en_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ five NAND3 inputs
xwle2_p wl_en wl_en_n vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ five NAND3 inputs

* access in progress, from the access latch until rwl has fallen and two gates more
* The two gates keep precharge off while the sense amplifiers regenerate.
xrwd1_n rwl_dn rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrwd1_p rwl_dn rwl vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xrwd2_n rwl_d rwl_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrwd2_p rwl_d rwl_dn vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xbusy_p1 busy_m acc vddp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair
xbusy_p2 busy_n rwl_d busy_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, rwl fall releases precharge
xbusy_n1 busy_n acc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fall turns precharge off
xbusy_n2 busy_n rwl_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* pre_n driver
xpre_n pre_n busy_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ releases precharge
xpre_p pre_n busy_n vddp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ effort 6 into 16 precharge units
cw_pre_n pre_n vss 7f

* we_en driver, on a write while busy
xwen_p1 wen_m busy_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xwen_p2 wen_a we_sn wen_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xwen_n1 wen_a busy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwen_n2 wen_a we_sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xwen1_n wen_b wen_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ effort 4
xwen1_p wen_b wen_a vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ effort 4
xwen2_n we_en wen_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ effort 5 into 32 write devices
xwen2_p we_en wen_b vddp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ release is not timed
cw_we_en we_en vss 7f

* sense enable and read cut, on reads only
xsense_enable rtrip we_sn sae_a sae cut vddp vdd vss sense_enable
cw_sae sae vss 7f

* output load, on a read only
xld_n1 ld_a sae_d ld_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xld_n2 ld_m we_sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xld_p1 ld_a sae_d vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xld_p2 ld_a we_sn vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xld_n ld ld_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ effort 4 into 16 output latches
xld_p ld ld_a vddp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ effort 4 into 16 output latches

* load enable complement, for the output latches' pass gates
xldinv_n ld_n ld vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ effort 4 into sixteen latch gates
xldinv_p ld_n ld vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ effort 4 into sixteen latch gates
.ends control
