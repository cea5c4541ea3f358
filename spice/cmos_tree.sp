* ==============================================================================
* cmos_tree.sp : 32:8 CMOS serializer with its clock dividers
* ==============================================================================

.subckt cmos_tree
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31
+ ck rst_n s0 s1 s2 s3 s4 s5 s6 s7 clk_word vdd vss

* ---- dividers -------------------------------------------------------------------
xdiv1    ck      rst_n  ck625     ck625_b     vdd  vss  cmos_div2
xdiv2    ck625   rst_n  clk_word  clk_word_b  vdd  vss  cmos_div2

* ---- first stage, 312.5 MHz -----------------------------------------------------
xmux1_0   d0   d16  clk_word  t1_0   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_1   d1   d17  clk_word  t1_1   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_2   d2   d18  clk_word  t1_2   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_3   d3   d19  clk_word  t1_3   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_4   d4   d20  clk_word  t1_4   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_5   d5   d21  clk_word  t1_5   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_6   d6   d22  clk_word  t1_6   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_7   d7   d23  clk_word  t1_7   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_8   d8   d24  clk_word  t1_8   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_9   d9   d25  clk_word  t1_9   vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_10  d10  d26  clk_word  t1_10  vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_11  d11  d27  clk_word  t1_11  vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_12  d12  d28  clk_word  t1_12  vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_13  d13  d29  clk_word  t1_13  vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_14  d14  d30  clk_word  t1_14  vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire
xmux1_15  d15  d31  clk_word  t1_15  vdd  vss  cmos_mux21 drive=1  $ two flop inputs and wire

* ---- second stage, 625 MHz, into the converters ------------------------------------
xmux2_0   t1_0   t1_8   ck625  s0     vdd  vss  cmos_mux21 drive=3  $ converter input and 10 fF of wire
xmux2_1   t1_1   t1_9   ck625  s1     vdd  vss  cmos_mux21 drive=3  $ converter input and 10 fF of wire
xmux2_2   t1_2   t1_10  ck625  s2     vdd  vss  cmos_mux21 drive=3  $ converter input and 10 fF of wire
xmux2_3   t1_3   t1_11  ck625  s3     vdd  vss  cmos_mux21 drive=3  $ converter input and 10 fF of wire
xmux2_4   t1_4   t1_12  ck625  s4     vdd  vss  cmos_mux21 drive=3  $ converter input and 10 fF of wire
xmux2_5   t1_5   t1_13  ck625  s5     vdd  vss  cmos_mux21 drive=3  $ converter input and 10 fF of wire
xmux2_6   t1_6   t1_14  ck625  s6     vdd  vss  cmos_mux21 drive=3  $ converter input and 10 fF of wire
xmux2_7   t1_7   t1_15  ck625  s7     vdd  vss  cmos_mux21 drive=3  $ converter input and 10 fF of wire

* ---- wire loads ------------------------------------------------------------------
* Floorplan of 120 um x 80 um at 0.15 fF/um.
xcwd0    d0        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd1    d1        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd2    d2        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd3    d3        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd4    d4        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd5    d5        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd6    d6        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd7    d7        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd8    d8        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd9    d9        vss  cparasitic c=3f   $ 20 um from the word pins
xcwd10   d10       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd11   d11       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd12   d12       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd13   d13       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd14   d14       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd15   d15       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd16   d16       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd17   d17       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd18   d18       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd19   d19       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd20   d20       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd21   d21       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd22   d22       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd23   d23       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd24   d24       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd25   d25       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd26   d26       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd27   d27       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd28   d28       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd29   d29       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd30   d30       vss  cparasitic c=3f   $ 20 um from the word pins
xcwd31   d31       vss  cparasitic c=3f   $ 20 um from the word pins
xcwt1_0  t1_0      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_1  t1_1      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_2  t1_2      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_3  t1_3      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_4  t1_4      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_5  t1_5      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_6  t1_6      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_7  t1_7      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_8  t1_8      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_9  t1_9      vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_10 t1_10     vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_11 t1_11     vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_12 t1_12     vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_13 t1_13     vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_14 t1_14     vss  cparasitic c=5f   $ 35 um, first to second stage
xcwt1_15 t1_15     vss  cparasitic c=5f   $ 35 um, first to second stage
xcwck    ck        vss  cparasitic c=10f  $ 65 um to the first divider
xcw625   ck625     vss  cparasitic c=15f  $ 100 um over eight second-stage muxes
xcwword  clk_word  vss  cparasitic c=25f  $ 165 um over sixteen muxes and out
xcwrst   rst_n     vss  cparasitic c=6f   $ 40 um to both dividers

.ends cmos_tree
