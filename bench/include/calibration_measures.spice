* control lines shared by the column benches: the calibration frames, trim code and flags
let mid = v(vddd)[0]/2
let vout = v(vref) - v(vhold)
meas tran t_cal when v(cal)=$&mid rise=1
meas tran t_offset when v(xcol.track)=$&mid fall=1 td=$&t_cal
meas tran t_residual when v(xcol.track)=$&mid fall=9 td=$&t_cal

* results 200 ns after each track, code and flags after it
let t_at = t_offset + 200n
meas tran out_offset find vout at=$&t_at
let t_at = t_residual + 200n
meas tran out_residual find vout at=$&t_at
meas tran vint_max max v(xcol.vint) from=$&t_cal to=$&t_residual
let t_at = t_residual + 250n
meas tran trim0 find v(t0) at=$&t_at
meas tran trim1 find v(t1) at=$&t_at
meas tran trim2 find v(t2) at=$&t_at
meas tran trim3 find v(t3) at=$&t_at
meas tran trim4 find v(t4) at=$&t_at
meas tran trim5 find v(t5) at=$&t_at
meas tran cal_done find v(cal_done) at=$&t_at
meas tran cal_err find v(cal_err) at=$&t_at

* logic supply
let vddd_now = v(vddd)[0]
echo vddd = $&vddd_now
