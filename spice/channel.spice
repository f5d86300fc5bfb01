* ============================================================================
* channel.spice  --  sourwood-sense channel, leaf cells joined
* ============================================================================

* ----------------------------------------------------------------------------
* Core with open sense pins
* ----------------------------------------------------------------------------
* The loop benches break the VCII loops between ys and y, and between zs and
* z, so the core keeps both sense pins as ports.
.subckt channel_core vdd vss ibias vcm vcmp snsr rref y ys z zs clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref

* trim and select inputs
xbt0  t0  trim0   vdd vss sg13g2_buf_1
xbt1  t1  trim1   vdd vss sg13g2_buf_1
xbt2  t2  trim2   vdd vss sg13g2_buf_1
xbt3  t3  trim3   vdd vss sg13g2_buf_1
xbt4  t4  trim4   vdd vss sg13g2_buf_1
xbh   h   half    vdd vss sg13g2_buf_1
xbs   s   sel_ref vdd vss sg13g2_buf_1
xit0  t0b t0      vdd vss sg13g2_inv_1
xit1  t1b t1      vdd vss sg13g2_inv_1
xit2  t2b t2      vdd vss sg13g2_inv_1
xit3  t3b t3      vdd vss sg13g2_inv_1
xit4  t4b t4      vdd vss sg13g2_inv_1
xih   hb  h       vdd vss sg13g2_inv_1
xis   sb  s       vdd vss sg13g2_inv_1

* comparator clock gate
* gclk = clk | ~cmp_en, so the stopped comparator rests in reset.
xgate gclk clk cmp_en vdd vss sg13g2_nand2b_1

* analog path
xbias  vdd vss ibias vpb vgp bias_mirror
xvcii  vdd vss y ys x z zs vcm vpb vgp vcii
xmux   vdd vss vcm snsr rref s sb ym y mux
xtrim  vdd vss z y t0 t1 t2 t3 t4 t0b t1b t2b t3b t4b h hb trim_array
xcapx  x vcm cap_x

* decision
* Both comparator inputs sit behind 1 MOhm with 2.8 pF, so the StrongARM's
* kickback lands on equal local capacitors as common mode and reaches Z only
* slowly. A direct connection moved Z by over 100 mV at firing, which gave
* wrong LSB decisions and pushed the follower's bulk junction past 0.3 V.
xrkz   z     zk     vss rhigh w=0.5e-6 l=308e-6 m=1 b=0
xckz   zk    vss    cap_cmim w=43.2e-6 l=43.2e-6 m=1
xrkr   vcmp  vcmpk  vss rhigh w=0.5e-6 l=308e-6 m=1 b=0
xckr   vcmpk vss    cap_cmim w=43.2e-6 l=43.2e-6 m=1
xcmp   vdd vss gclk zk vcmpk cmpl comparator
xbc    cmp cmpl vdd vss sg13g2_buf_1
.ends channel_core

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.subckt channel vdd vss ibias vcm vcmp snsr rref vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref
xcore vdd vss ibias vcm vcmp snsr rref y y vout vout clk cmp_en cmp
+ trim4 trim3 trim2 trim1 trim0 half sel_ref channel_core
.ends channel
