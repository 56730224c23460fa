* clock, reset and CAL of the column benches, the column with its loads and the settings
* that they all need; tcal comes from the deck, tclock from the frame timing and the weights
* on S1 to S4 from the deck's own lines

* clock and controls with real edges
vclk clk_src 0 pulse(0 {vddd} {tclock/2} 1n 1n {tclock/2 - 1n} {tclock})
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 0.3u 0 0.302u {vddd})
rrstn rstn_src rst_n 1k
vcal cal_src 0 pwl(0 0 {tcal} 0 {tcal+2n} {vddd} {tcal+0.3u} {vddd} {tcal+0.302u} 0)
rcal cal_src cal 1k

* column under test, its outputs loaded by the next layer's inputs
xcol vdd 0 vddd ibias vcol vcolp vtop vrst clk rst_n cal exp rd vhold vref
+ t0 t1 t2 t3 t4 t5 cal_done cal_err pd1 pd2 pd3 pd4 s1 s2 s3 s4 column
cload_vhold vhold 0 20f
xload0 load0 t0 vddd 0 sg13g2_inv_1
xload1 load1 t1 vddd 0 sg13g2_inv_1
xload2 load2 t2 vddd 0 sg13g2_inv_1
xload3 load3 t3 vddd 0 sg13g2_inv_1
xload4 load4 t4 vddd 0 sg13g2_inv_1
xload5 load5 t5 vddd 0 sg13g2_inv_1
xloaddone load_done cal_done vddd 0 sg13g2_inv_1
xloaderr load_err cal_err vddd 0 sg13g2_inv_1

* The hold capacitors and the comparator's inner nodes float at the operating point, which
* then fails. 1 TOhm to ground on every node gives them a DC path and adds under 1 pA.
.option rshunt=1e12

* Start the comparator's SR latch with its output low. Without this the operating point
* sits on the latch's metastable point and draws crowbar current until the first clock.
.ic v(xcol.xcomparator.state)=0
