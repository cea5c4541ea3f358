* ==============================================================================
* cmos_tree.sp : 32:4 CMOS serializer with its clock dividers
* ==============================================================================

* Wire loads are estimated from a 120 um x 80 um floorplan at 0.15 fF/um:
* 3 fF per data input, 5 fF and 6 fF between mux stages, 10 fF on ck,
* 15 fF on the 625 MHz clock, 25 fF on clk_word and 6 fF on rst_n.
.subckt cmos_tree
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+ ck rst_n s0 s1 s2 s3 clk_word vdd vss

* ---- dividers -------------------------------------------------------------------
xdiv1    ck      rst_n  ck625     ck625_b     vdd  vss  cmos_div2
xdiv2    ck625   rst_n  clk_word  clk_word_b  vdd  vss  cmos_div2

* ---- first stage, 312.5 MHz -----------------------------------------------------
xmux1_0   d0   d16  clk_word  t1_0   vdd  vss  cmos_mux21 drive=1
xmux1_1   d1   d17  clk_word  t1_1   vdd  vss  cmos_mux21 drive=1
xmux1_2   d2   d18  clk_word  t1_2   vdd  vss  cmos_mux21 drive=1
xmux1_3   d3   d19  clk_word  t1_3   vdd  vss  cmos_mux21 drive=1
xmux1_4   d4   d20  clk_word  t1_4   vdd  vss  cmos_mux21 drive=1
xmux1_5   d5   d21  clk_word  t1_5   vdd  vss  cmos_mux21 drive=1
xmux1_6   d6   d22  clk_word  t1_6   vdd  vss  cmos_mux21 drive=1
xmux1_7   d7   d23  clk_word  t1_7   vdd  vss  cmos_mux21 drive=1
xmux1_8   d8   d24  clk_word  t1_8   vdd  vss  cmos_mux21 drive=1
xmux1_9   d9   d25  clk_word  t1_9   vdd  vss  cmos_mux21 drive=1
xmux1_10  d10  d26  clk_word  t1_10  vdd  vss  cmos_mux21 drive=1
xmux1_11  d11  d27  clk_word  t1_11  vdd  vss  cmos_mux21 drive=1
xmux1_12  d12  d28  clk_word  t1_12  vdd  vss  cmos_mux21 drive=1
xmux1_13  d13  d29  clk_word  t1_13  vdd  vss  cmos_mux21 drive=1
xmux1_14  d14  d30  clk_word  t1_14  vdd  vss  cmos_mux21 drive=1
xmux1_15  d15  d31  clk_word  t1_15  vdd  vss  cmos_mux21 drive=1

* ---- second stage, 625 MHz -------------------------------------------------------
xmux2_0   t1_0   t1_8   ck625  t2_0   vdd  vss  cmos_mux21 drive=1
xmux2_1   t1_1   t1_9   ck625  t2_1   vdd  vss  cmos_mux21 drive=1
xmux2_2   t1_2   t1_10  ck625  t2_2   vdd  vss  cmos_mux21 drive=1
xmux2_3   t1_3   t1_11  ck625  t2_3   vdd  vss  cmos_mux21 drive=1
xmux2_4   t1_4   t1_12  ck625  t2_4   vdd  vss  cmos_mux21 drive=1
xmux2_5   t1_5   t1_13  ck625  t2_5   vdd  vss  cmos_mux21 drive=1
xmux2_6   t1_6   t1_14  ck625  t2_6   vdd  vss  cmos_mux21 drive=1
xmux2_7   t1_7   t1_15  ck625  t2_7   vdd  vss  cmos_mux21 drive=1

* ---- third stage, 1.25 GHz -------------------------------------------------------
xmux3_0   t2_0   t2_4   ck     s0     vdd  vss  cmos_mux21 drive=3
xmux3_1   t2_1   t2_5   ck     s1     vdd  vss  cmos_mux21 drive=3
xmux3_2   t2_2   t2_6   ck     s2     vdd  vss  cmos_mux21 drive=3
xmux3_3   t2_3   t2_7   ck     s3     vdd  vss  cmos_mux21 drive=3

* ---- wire loads ------------------------------------------------------------------
xcwd0    d0        vss  cparasitic c=3f
xcwd1    d1        vss  cparasitic c=3f
xcwd2    d2        vss  cparasitic c=3f
xcwd3    d3        vss  cparasitic c=3f
xcwd4    d4        vss  cparasitic c=3f
xcwd5    d5        vss  cparasitic c=3f
xcwd6    d6        vss  cparasitic c=3f
xcwd7    d7        vss  cparasitic c=3f
xcwd8    d8        vss  cparasitic c=3f
xcwd9    d9        vss  cparasitic c=3f
xcwd10   d10       vss  cparasitic c=3f
xcwd11   d11       vss  cparasitic c=3f
xcwd12   d12       vss  cparasitic c=3f
xcwd13   d13       vss  cparasitic c=3f
xcwd14   d14       vss  cparasitic c=3f
xcwd15   d15       vss  cparasitic c=3f
xcwd16   d16       vss  cparasitic c=3f
xcwd17   d17       vss  cparasitic c=3f
xcwd18   d18       vss  cparasitic c=3f
xcwd19   d19       vss  cparasitic c=3f
xcwd20   d20       vss  cparasitic c=3f
xcwd21   d21       vss  cparasitic c=3f
xcwd22   d22       vss  cparasitic c=3f
xcwd23   d23       vss  cparasitic c=3f
xcwd24   d24       vss  cparasitic c=3f
xcwd25   d25       vss  cparasitic c=3f
xcwd26   d26       vss  cparasitic c=3f
xcwd27   d27       vss  cparasitic c=3f
xcwd28   d28       vss  cparasitic c=3f
xcwd29   d29       vss  cparasitic c=3f
xcwd30   d30       vss  cparasitic c=3f
xcwd31   d31       vss  cparasitic c=3f
xcwt1_0   t1_0      vss  cparasitic c=5f
xcwt1_1   t1_1      vss  cparasitic c=5f
xcwt1_2   t1_2      vss  cparasitic c=5f
xcwt1_3   t1_3      vss  cparasitic c=5f
xcwt1_4   t1_4      vss  cparasitic c=5f
xcwt1_5   t1_5      vss  cparasitic c=5f
xcwt1_6   t1_6      vss  cparasitic c=5f
xcwt1_7   t1_7      vss  cparasitic c=5f
xcwt1_8   t1_8      vss  cparasitic c=5f
xcwt1_9   t1_9      vss  cparasitic c=5f
xcwt1_10  t1_10     vss  cparasitic c=5f
xcwt1_11  t1_11     vss  cparasitic c=5f
xcwt1_12  t1_12     vss  cparasitic c=5f
xcwt1_13  t1_13     vss  cparasitic c=5f
xcwt1_14  t1_14     vss  cparasitic c=5f
xcwt1_15  t1_15     vss  cparasitic c=5f
xcwt2_0   t2_0      vss  cparasitic c=6f
xcwt2_1   t2_1      vss  cparasitic c=6f
xcwt2_2   t2_2      vss  cparasitic c=6f
xcwt2_3   t2_3      vss  cparasitic c=6f
xcwt2_4   t2_4      vss  cparasitic c=6f
xcwt2_5   t2_5      vss  cparasitic c=6f
xcwt2_6   t2_6      vss  cparasitic c=6f
xcwt2_7   t2_7      vss  cparasitic c=6f
xcwck    ck        vss  cparasitic c=10f
xcw625   ck625     vss  cparasitic c=15f
xcwword  clk_word  vss  cparasitic c=25f
xcwrst   rst_n     vss  cparasitic c=6f

.ends cmos_tree
