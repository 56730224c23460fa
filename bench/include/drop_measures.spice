* photodiode drops of one read: PD 20 ns after the release of PRST, and PD averaged over the
* integration window from the rise of FLIP (t_integrate) to the fall of TRACK (t_read)
* The FLIP edge kicks COL down by about 0.17 V for some 20 ns and each floating PD with it
* through the multiplier's gate-drain capacitance, so PD at the edge itself reads low.
let t_at = t_release + 20n
let pd1_release = -1
let pd2_release = -1
let pd3_release = -1
let pd4_release = -1
meas tran pd1_release find v(pd1) at=$&t_at
meas tran pd2_release find v(pd2) at=$&t_at
meas tran pd3_release find v(pd3) at=$&t_at
meas tran pd4_release find v(pd4) at=$&t_at
let pd1_read = -1
let pd2_read = -1
let pd3_read = -1
let pd4_read = -1
meas tran pd1_read avg v(pd1) from=$&t_integrate to=$&t_read
meas tran pd2_read avg v(pd2) from=$&t_integrate to=$&t_read
meas tran pd3_read avg v(pd3) from=$&t_integrate to=$&t_read
meas tran pd4_read avg v(pd4) from=$&t_integrate to=$&t_read
