cedmaccolumn: calibration straight after power-up, then a second one on the settled column
.include $ROOT/ip/column.spice
.include $ROOT/ip/trim_sar_io.spice
.include $ROOT/bench/models/photodiode.spice
.include $ROOT/bench/include/frame_timing.spice

* Every supply, reference and the bias ramp up from zero, and the first CAL comes cal_delay
* after the supplies. The second CAL comes half a microsecond after the first calibration
* ends, 16 us after the supplies, and stands for a CAL that comes late.
.param tsupply=2u tref=1u cal_delay=2u
.param tup={tsupply} tcal={cal_delay + tup}
.param tlate={tcal + tsync + tcalibration + 0.5u}
.param tstop={tlate + tsync + tcalibration + 150n}
.csparam tstop={tstop}

* pattern 2 weights, nominal
.param g1=2.00u g2=6.00u g3=3.80u g4=4.40u

* supplies
vdd vdd 0 pwl(0 0 {tsupply} {vdd})
vddd vddd 0 pwl(0 0 {tsupply} {vddd})

* references through their source resistance
vvcol vcol_src 0 pwl(0 0 {tup} 0 {tup + tref} 0.35)
rvcol vcol_src vcol 1k
vvcolp vcolp_src 0 pwl(0 0 {tup} 0 {tup + tref} 0.35)
rvcolp vcolp_src vcolp 1k
vvtop vtop_src 0 pwl(0 0 {tup} 0 {tup + tref} 0.8)
rvtop vtop_src vtop 1k
vvrst vrst_src 0 pwl(0 0 {tup} 0 {tup + tref} {vdd - 0.50})
rvrst vrst_src vrst 1k

* bias current from a PMOS mirror
ibias_ref bias_gate 0 pwl(0 0 {tup} 0 {tup + tref} 1u)
xbias_diode bias_gate bias_gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_out ibias bias_gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clock, reset and the CAL pulse with real edges
vclk clk_src 0 pulse(0 {vddd} {tup + tclock/2} 1n 1n {tclock/2 - 1n} {tclock})
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 {tup + 0.3u} 0 {tup + 0.302u} {vddd})
rrstn rstn_src rst_n 1k
vcal cal_src 0 pwl(0 0 {tcal} 0 {tcal + 2n} {vddd} {tcal + 0.3u} {vddd} {tcal + 0.302u} 0
+ {tlate} 0 {tlate + 2n} {vddd} {tlate + 0.3u} {vddd} {tlate + 0.302u} 0)
rcal cal_src cal 1k

* no exposure or read
vexp exp_src 0 0
rexp exp_src exp 1k
vrd rd_src 0 0
rrd rd_src rd 1k

* weights
nweight1 vdd s1 weight g={g1}
nweight2 vdd s2 weight g={g2}
nweight3 vdd s3 weight g={g3}
nweight4 vdd s4 weight g={g4}
.model weight weight

* dark photodiodes
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
xpd4 pd4 0 photodiode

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

* floating hold and comparator nodes get a DC path, under 1 pA
.option rshunt=1e12

.ic v(xcol.xcomparator.state)=0

* Tolerance of these long transients: 1e-3 instead of the configuration's 1e-4 runs them
* about 1.6 times faster, and moved no row's figure by a tenth of its margin (see the note
* on simulator settings).
.option reltol=1e-3

.control
set num_threads=1
save v(vddd) v(cal) v(cal_done) v(cal_err) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(xcol.xtrim.nref)
tran 1n $&tstop 0 5n

* the logic supply's level
let high = v(vddd)[length(v(vddd)) - 1]
let mid = high/2
echo vddd = $&high

* The trim DAC's reference at each CAL, and the code and flags 100 ns after each calibration.
* first calibration, straight after power-up
meas tran t_cal_early when v(cal)=$&mid rise=1
meas tran t_done_early when v(cal_done)=$&mid rise=1 td=$&t_cal_early
meas tran nref_cal_early find v(xcol.xtrim.nref) at=$&t_cal_early
let t_at = t_done_early + 100n
meas tran trim0_early find v(t0) at=$&t_at
meas tran trim1_early find v(t1) at=$&t_at
meas tran trim2_early find v(t2) at=$&t_at
meas tran trim3_early find v(t3) at=$&t_at
meas tran trim4_early find v(t4) at=$&t_at
meas tran trim5_early find v(t5) at=$&t_at
meas tran cal_done_early find v(cal_done) at=$&t_at
meas tran cal_err_early find v(cal_err) at=$&t_at

* second calibration, on the settled column
meas tran t_cal_late when v(cal)=$&mid rise=2
meas tran t_done_late when v(cal_done)=$&mid rise=1 td=$&t_cal_late
meas tran nref_cal_late find v(xcol.xtrim.nref) at=$&t_cal_late
let t_at = t_done_late + 100n
meas tran trim0_late find v(t0) at=$&t_at
meas tran trim1_late find v(t1) at=$&t_at
meas tran trim2_late find v(t2) at=$&t_at
meas tran trim3_late find v(t3) at=$&t_at
meas tran trim4_late find v(t4) at=$&t_at
meas tran trim5_late find v(t5) at=$&t_at
meas tran cal_done_late find v(cal_done) at=$&t_at
meas tran cal_err_late find v(cal_err) at=$&t_at
.endc
.end
