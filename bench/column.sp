cedmaccolumn: power-up calibration and read of the four test patterns
.include $ROOT/ip/column.spice
.include $ROOT/ip/trim_sar_io.spice
.include $ROOT/bench/models/photodiode.spice

* timing: calibration from 0.5 us, exposure and read after it, then a dark read
.param tcal=0.5u texp=15u tphoto=0.3u tint=1u tread=16.8u tdark=18.6u tstop=21u
* PD capacitance used to set the photocurrents; the achieved drops are measured
.param cpd=21f

* pattern under test, weights in S and drops in V for pixels 1 to 4
.param pattern=1
.param g1={pattern == 1 ? 4.40u : pattern == 2 ? 2.00u : pattern == 3 ? 2.90u : 2.48u}
.param g2={pattern == 1 ? 1.05u : pattern == 2 ? 6.00u : pattern == 3 ? 5.28u : 5.50u}
.param g3={pattern == 1 ? 3.88u : pattern == 2 ? 3.80u : pattern == 3 ? 3.00u : 1.12u}
.param g4={pattern == 1 ? 5.52u : pattern == 2 ? 4.40u : pattern == 3 ? 3.80u : 5.20u}
.param drop1={pattern == 1 ? 0.100 : pattern == 2 ? 0.200 : pattern == 3 ? 0.100 : 0.250}
.param drop2={pattern == 1 ? 0.200 : pattern == 2 ? 0.105 : pattern == 3 ? 0.250 : 0.080}
.param drop3={pattern == 1 ? 0.250 : pattern == 2 ? 0.050 : pattern == 3 ? 0.200 : 0.250}
.param drop4={pattern == 1 ? 0.125 : pattern == 2 ? 0.200 : pattern == 3 ? 0.250 : 0.025}

.include $ROOT/bench/models/references.spice

.include $ROOT/bench/include/column_drive.spice
.include $ROOT/bench/include/column_weights.spice

* exposure, then a read and a dark read
vexp exp_src 0 pwl(0 0 {texp} 0 {texp+2n} {vddd} {texp+1.5u} {vddd} {texp+1.502u} 0)
rexp exp_src exp 1k
vrd rd_src 0 pwl(0 0 {tread} 0 {tread+2n} {vddd} {tread+0.2u} {vddd} {tread+0.202u} 0
+ {tdark} 0 {tdark+2n} {vddd} {tdark+0.2u} {vddd} {tdark+0.202u} 0)
rrd rd_src rd 1k

* photodiodes
xpd1 pd1 0 photodiode iph={cpd*drop1/tint} ton={texp+tphoto} toff={texp+tphoto+tint}
xpd2 pd2 0 photodiode iph={cpd*drop2/tint} ton={texp+tphoto} toff={texp+tphoto+tint}
xpd3 pd3 0 photodiode iph={cpd*drop3/tint} ton={texp+tphoto} toff={texp+tphoto+tint}
xpd4 pd4 0 photodiode iph={cpd*drop4/tint} ton={texp+tphoto} toff={texp+tphoto+tint}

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
tran 1n 21u 0 5n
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

* drops: PD after the release of PRST and when integration starts
let t_at = t_release + 20n
meas tran pd1_release find v(pd1) at=$&t_at
meas tran pd2_release find v(pd2) at=$&t_at
meas tran pd3_release find v(pd3) at=$&t_at
meas tran pd4_release find v(pd4) at=$&t_at
meas tran pd1_read find v(pd1) at=$&t_integrate
meas tran pd2_read find v(pd2) at=$&t_integrate
meas tran pd3_read find v(pd3) at=$&t_integrate
meas tran pd4_read find v(pd4) at=$&t_integrate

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
