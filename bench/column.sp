cedmaccolumn: power-up calibration and read of the four test patterns
.include $ROOT/ip/column.spice
.include $ROOT/ip/trim_sar_io.spice
.include $ROOT/bench/models/photodiode.spice
.include $ROOT/bench/include/frame_timing.spice
.include $ROOT/bench/include/exposure_timing.spice

* calibration from 0.5 us, then an exposure, its read and a dark read, each after the last
.param tcal=0.5u
.param texp={tcal + tcalibration + 1u}
.param tread_at={texp + tread}
.param tdark={tread_at + tsync + tframe}
.param tstop={tdark + tsync + tframe + 200n}
.csparam tstop={tstop}

* Pattern under test, and the PD capacitance of each pixel that sets its photocurrent. The
* column bench measures each capacitance at the corner with bench/pd_charge.sp first and
* replaces this line, so that every achieved drop meets its pattern's.
.param pattern=1 cpd1=21f cpd2=21f cpd3=21f cpd4=21f
.include $ROOT/bench/include/patterns.spice
.csparam pattern_drop1={drop1}
.csparam pattern_drop2={drop2}
.csparam pattern_drop3={drop3}
.csparam pattern_drop4={drop4}

.include $ROOT/bench/models/references.spice

.include $ROOT/bench/include/column_drive.spice
.include $ROOT/bench/include/column_weights.spice

* exposure, then a read and a dark read
vexp exp_src 0 pwl(0 0 {texp} 0 {texp+2n} {vddd} {texp+1.5u} {vddd} {texp+1.502u} 0)
rexp exp_src exp 1k
vrd rd_src 0 pwl(0 0 {tread_at} 0 {tread_at+2n} {vddd} {tread_at+0.2u} {vddd} {tread_at+0.202u} 0
+ {tdark} 0 {tdark+2n} {vddd} {tdark+0.2u} {vddd} {tdark+0.202u} 0)
rrd rd_src rd 1k

* photodiodes
xpd1 pd1 0 photodiode iph={cpd1*drop1/tlight} ton={texp+tphoto} toff={texp+tphoto+tlight}
xpd2 pd2 0 photodiode iph={cpd2*drop2/tlight} ton={texp+tphoto} toff={texp+tphoto+tlight}
xpd3 pd3 0 photodiode iph={cpd3*drop3/tlight} ton={texp+tphoto} toff={texp+tphoto+tlight}
xpd4 pd4 0 photodiode iph={cpd4*drop4/tlight} ton={texp+tphoto} toff={texp+tphoto+tlight}

* Tolerance of these long transients: 1e-3 instead of the configuration's 1e-4 runs them
* about 1.6 times faster, and moved no row's figure by a tenth of its margin (see the note
* on simulator settings).
.option reltol=1e-3

.control
set num_threads=1
* Newton and gmin stepping alone do not always find the operating point with the latches and
* floating hold nodes, so a 2 us transient with 1 ns steps finishes it when they fail.
optran 1 1 1 1n 2u 0
save v(vhold) v(vref) v(pd1) v(pd2) v(pd3) v(pd4) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(vddd) v(cal_done) v(cal_err) v(cal) v(exp) v(rd) v(xcol.track) v(xcol.flip) v(xcol.prst_n) v(xcol.vint)
+ i(vdd) i(vddd) i(vvcol) i(vvcolp) i(vvtop) i(vvrst) i(vbias_meter)
tran 1n $&tstop 0 5n
.include $ROOT/bench/include/calibration_measures.spice
.include $ROOT/bench/include/weight_measures.spice

* exposure, read and dark read frames
meas tran t_exp when v(exp)=$&mid rise=1
meas tran t_rd when v(rd)=$&mid rise=1
meas tran t_rd_dark when v(rd)=$&mid rise=2
meas tran t_read when v(xcol.track)=$&mid fall=1 td=$&t_rd
meas tran t_dark when v(xcol.track)=$&mid fall=1 td=$&t_rd_dark
meas tran t_release when v(xcol.prst_n)=$&mid rise=1 td=$&t_exp
meas tran t_integrate when v(xcol.flip)=$&mid rise=1 td=$&t_rd

* results, 200 ns after each track
let t_at = t_read + 200n
meas tran out_read find vout at=$&t_at
let t_at = t_dark + 200n
meas tran out_dark find vout at=$&t_at

.include $ROOT/bench/include/drop_measures.spice

* the pattern's drops
echo pattern_drop1 = $&pattern_drop1
echo pattern_drop2 = $&pattern_drop2
echo pattern_drop3 = $&pattern_drop3
echo pattern_drop4 = $&pattern_drop4

* supply and reference current over the read frame and the reset after it
let t_begin = t_integrate - 200n
let t_end = t_begin + 1.5u
meas tran i_vdd avg i(vdd) from=$&t_begin to=$&t_end
meas tran i_vddd avg i(vddd) from=$&t_begin to=$&t_end
meas tran i_vcol avg i(vvcol) from=$&t_begin to=$&t_end
meas tran i_vcolp avg i(vvcolp) from=$&t_begin to=$&t_end
meas tran i_vtop avg i(vvtop) from=$&t_begin to=$&t_end
meas tran i_vrst avg i(vvrst) from=$&t_begin to=$&t_end
meas tran i_bias avg i(vbias_meter) from=$&t_begin to=$&t_end
.endc
.end
