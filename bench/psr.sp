cedmaccolumn: supply steps during dark reads from idle after calibration
.include $ROOT/ip/column.spice
.include $ROOT/ip/trim_sar_io.spice
.include $ROOT/bench/models/photodiode.spice
.include $ROOT/bench/include/frame_timing.spice

* Five reads from idle, tslot apart: no step, a step between the release of PRST and FLIP,
* one in the middle of the integration window, one during TRACK, and a second read with no
* step. The first read comes as long after the calibration as each read after the one before.
.param tcal=0.5u tslot=5u
.param tread1={tcal + tcalibration + tslot - tframe}
.param tread2={tread1 + tslot} tread3={tread2 + tslot} tread4={tread3 + tslot}
.param tread5={tread4 + tslot}

* step instants after RD, from the frame of a read: PRST lets go half a cycle before
* trelease, FLIP two cycles later, and TRACK is the eleventh cycle after the release
.param tstep_release={trelease + tclock/2}
.param tstep_integrate={trelease + 6.5*tclock}
.param tstep_track={trelease + 11*tclock}
.param tedge=2n

* The supplies come back over 1 us, starting 350 ns after TRACK falls, and settle for
* about 2 us before the next RD.
.param tback={trelease + 15*tclock} tramp=1u
.param supply_step=5m

.param tstop={tread5 + trelease + 14*tclock}
.csparam tstop={tstop}
.csparam supply_step={supply_step}

* pattern 2 weights, nominal
.param g1=2.00u g2=6.00u g3=3.80u g4=4.40u

* VRST is made from VDD on the chip (VDD less 0.5 V), so its source takes the same steps.
* With vrst_follows=0 it is held, and the trim DAC's replica, whose gate is on VRST, then
* follows VDD as the pixels do.
.param vrst_follows=1
.param vrst_step={supply_step*vrst_follows}

* supplies with the three steps and their slow return
vdd vdd 0 pwl(0 {vdd}
+ {tread2 + tstep_release} {vdd} {tread2 + tstep_release + tedge} {vdd + supply_step}
+ {tread2 + tback} {vdd + supply_step} {tread2 + tback + tramp} {vdd}
+ {tread3 + tstep_integrate} {vdd} {tread3 + tstep_integrate + tedge} {vdd + supply_step}
+ {tread3 + tback} {vdd + supply_step} {tread3 + tback + tramp} {vdd}
+ {tread4 + tstep_track} {vdd} {tread4 + tstep_track + tedge} {vdd + supply_step}
+ {tread4 + tback} {vdd + supply_step} {tread4 + tback + tramp} {vdd})
vddd vddd 0 pwl(0 {vddd}
+ {tread2 + tstep_release} {vddd} {tread2 + tstep_release + tedge} {vddd + supply_step}
+ {tread2 + tback} {vddd + supply_step} {tread2 + tback + tramp} {vddd}
+ {tread3 + tstep_integrate} {vddd} {tread3 + tstep_integrate + tedge} {vddd + supply_step}
+ {tread3 + tback} {vddd + supply_step} {tread3 + tback + tramp} {vddd}
+ {tread4 + tstep_track} {vddd} {tread4 + tstep_track + tedge} {vddd + supply_step}
+ {tread4 + tback} {vddd + supply_step} {tread4 + tback + tramp} {vddd})

* references through their source resistance; VCOL, VCOLP and VTOP do not move with VDD
vvcol vcol_src 0 0.35
rvcol vcol_src vcol 1k
vvcolp vcolp_src 0 0.35
rvcolp vcolp_src vcolp 1k
vvtop vtop_src 0 0.8
rvtop vtop_src vtop 1k
vvrst vrst_src 0 pwl(0 {vdd - 0.50}
+ {tread2 + tstep_release} {vdd - 0.50} {tread2 + tstep_release + tedge} {vdd - 0.50 + vrst_step}
+ {tread2 + tback} {vdd - 0.50 + vrst_step} {tread2 + tback + tramp} {vdd - 0.50}
+ {tread3 + tstep_integrate} {vdd - 0.50} {tread3 + tstep_integrate + tedge} {vdd - 0.50 + vrst_step}
+ {tread3 + tback} {vdd - 0.50 + vrst_step} {tread3 + tback + tramp} {vdd - 0.50}
+ {tread4 + tstep_track} {vdd - 0.50} {tread4 + tstep_track + tedge} {vdd - 0.50 + vrst_step}
+ {tread4 + tback} {vdd - 0.50 + vrst_step} {tread4 + tback + tramp} {vdd - 0.50})
rvrst vrst_src vrst 1k

* bias current from a PMOS mirror on VDD
vbias_meter vdd vdd_bias 0
ibias_ref bias_gate 0 1u
xbias_diode bias_gate bias_gate vdd_bias vdd_bias sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_out ibias bias_gate vdd_bias vdd_bias sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.include $ROOT/bench/include/column_drive.spice
.include $ROOT/bench/include/column_weights.spice

* no exposure, five reads
vexp exp_src 0 0
rexp exp_src exp 1k
vrd rd_src 0 pwl(0 0
+ {tread1} 0 {tread1 + 2n} {vddd} {tread1 + 0.2u} {vddd} {tread1 + 0.202u} 0
+ {tread2} 0 {tread2 + 2n} {vddd} {tread2 + 0.2u} {vddd} {tread2 + 0.202u} 0
+ {tread3} 0 {tread3 + 2n} {vddd} {tread3 + 0.2u} {vddd} {tread3 + 0.202u} 0
+ {tread4} 0 {tread4 + 2n} {vddd} {tread4 + 0.2u} {vddd} {tread4 + 0.202u} 0
+ {tread5} 0 {tread5 + 2n} {vddd} {tread5 + 0.2u} {vddd} {tread5 + 0.202u} 0)
rrd rd_src rd 1k

* dark photodiodes
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
xpd4 pd4 0 photodiode

.control
set num_threads=1
* Newton and gmin stepping alone do not always find the operating point with the latches and
* floating hold nodes, so a 2 us transient with 1 ns steps finishes it when they fail.
optran 1 1 1 1n 2u 0
save v(vdd) v(vddd) v(vhold) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(cal_done) v(cal_err)
+ v(cal) v(rd) v(xcol.track) v(xcol.flip) v(xcol.prst_n) v(xcol.vint)
tran 1n $&tstop 0 5n
.include $ROOT/bench/include/calibration_measures.spice
.include $ROOT/bench/include/weight_measures.spice

* edges of each read
meas tran t_rd_none when v(rd)=$&mid rise=1
meas tran t_release_none when v(xcol.prst_n)=$&mid rise=1 td=$&t_rd_none
meas tran t_flip_none when v(xcol.flip)=$&mid rise=1 td=$&t_rd_none
meas tran t_track_none when v(xcol.track)=$&mid rise=1 td=$&t_rd_none
meas tran t_held_none when v(xcol.track)=$&mid fall=1 td=$&t_rd_none
meas tran t_rd_release when v(rd)=$&mid rise=2
meas tran t_release_release when v(xcol.prst_n)=$&mid rise=1 td=$&t_rd_release
meas tran t_flip_release when v(xcol.flip)=$&mid rise=1 td=$&t_rd_release
meas tran t_track_release when v(xcol.track)=$&mid rise=1 td=$&t_rd_release
meas tran t_held_release when v(xcol.track)=$&mid fall=1 td=$&t_rd_release
meas tran t_rd_integrate when v(rd)=$&mid rise=3
meas tran t_release_integrate when v(xcol.prst_n)=$&mid rise=1 td=$&t_rd_integrate
meas tran t_flip_integrate when v(xcol.flip)=$&mid rise=1 td=$&t_rd_integrate
meas tran t_track_integrate when v(xcol.track)=$&mid rise=1 td=$&t_rd_integrate
meas tran t_held_integrate when v(xcol.track)=$&mid fall=1 td=$&t_rd_integrate
meas tran t_rd_track when v(rd)=$&mid rise=4
meas tran t_release_track when v(xcol.prst_n)=$&mid rise=1 td=$&t_rd_track
meas tran t_flip_track when v(xcol.flip)=$&mid rise=1 td=$&t_rd_track
meas tran t_track_track when v(xcol.track)=$&mid rise=1 td=$&t_rd_track
meas tran t_held_track when v(xcol.track)=$&mid fall=1 td=$&t_rd_track
meas tran t_rd_after when v(rd)=$&mid rise=5
meas tran t_release_after when v(xcol.prst_n)=$&mid rise=1 td=$&t_rd_after
meas tran t_flip_after when v(xcol.flip)=$&mid rise=1 td=$&t_rd_after
meas tran t_track_after when v(xcol.track)=$&mid rise=1 td=$&t_rd_after
meas tran t_held_after when v(xcol.track)=$&mid fall=1 td=$&t_rd_after

* the steps at the supply pin
let vdd_cross = v(vdd)[0] + supply_step/2
meas tran t_step_release when v(vdd)=$&vdd_cross rise=1
meas tran t_step_integrate when v(vdd)=$&vdd_cross rise=2
meas tran t_step_track when v(vdd)=$&vdd_cross rise=3

* results and supply 200 ns after each track
let t_at = t_held_none + 200n
meas tran out_none find vout at=$&t_at
meas tran vdd_none find v(vdd) at=$&t_at
let t_at = t_held_release + 200n
meas tran out_release find vout at=$&t_at
meas tran vdd_release find v(vdd) at=$&t_at
let t_at = t_held_integrate + 200n
meas tran out_integrate find vout at=$&t_at
meas tran vdd_integrate find v(vdd) at=$&t_at
let t_at = t_held_track + 200n
meas tran out_track find vout at=$&t_at
meas tran vdd_track find v(vdd) at=$&t_at
let t_at = t_held_after + 200n
meas tran out_after find vout at=$&t_at
meas tran vdd_after find v(vdd) at=$&t_at
.endc
.end
