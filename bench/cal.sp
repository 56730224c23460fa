cedmaccolumn: power-up calibration of a dark column
.include $ROOT/ip/column.spice
.include $ROOT/ip/trim_sar_io.spice
.include $ROOT/bench/models/photodiode.spice
.include $ROOT/bench/include/frame_timing.spice

* The codes are read 250 ns after the residual frame's track, which falls one cycle before
* the calibration's end, so the run stops 50 ns after that.
.param tcal=0.5u
.param tstop={tcal + tsync + tcalibration + 150n}
.csparam tstop={tstop}

* pattern 2 weights, or four 6 uS weights with maxweights=1, drawn with a 2% sigma
* unless weightsigma=0
.param maxweights=0 weightsigma=1
.param heavy={maxweights} spread={0.02*weightsigma}
.param g1={(heavy ? 6u : 2.00u)*(1 + spread*agauss(0, 1, 1))}
.param g2={6.00u*(1 + spread*agauss(0, 1, 1))}
.param g3={(heavy ? 6u : 3.80u)*(1 + spread*agauss(0, 1, 1))}
.param g4={(heavy ? 6u : 4.40u)*(1 + spread*agauss(0, 1, 1))}

.include $ROOT/bench/models/references.spice
.include $ROOT/bench/include/column_drive.spice
.include $ROOT/bench/include/column_weights.spice

* no exposure or read
vexp exp_src 0 0
rexp exp_src exp 1k
vrd rd_src 0 0
rrd rd_src rd 1k

* dark photodiodes
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
xpd4 pd4 0 photodiode

* Tolerance of these long transients: 1e-3 instead of the configuration's 1e-4 runs them
* about 1.6 times faster, and moved no row's figure by a tenth of its margin (see the note
* on simulator settings).
.option reltol=1e-3

.control
set num_threads=1
* Newton and gmin stepping alone do not always find the operating point with the latches and
* floating hold nodes, so a 2 us transient with 1 ns steps finishes it when they fail.
optran 1 1 1 1n 2u 0
save v(vddd) v(vhold) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(cal_done) v(cal_err)
+ v(cal) v(xcol.track) v(xcol.vint)
tran 1n $&tstop 0 5n
.include $ROOT/bench/include/calibration_measures.spice
.include $ROOT/bench/include/weight_measures.spice
.endc
.end
