cedmaccolumn model reference: one calibration, then the four test patterns read back to back
.include $ROOT/ip/column.spice
.include $ROOT/ip/trim_sar_io.spice
.include $ROOT/bench/models/photodiode.spice
.include $ROOT/bench/include/frame_timing.spice

* timing: calibration from 0.5 us with pattern 1's weights, then an exposure every 2.5 us
.param tcal=0.5u tperiod=2.5u
.param tfirst={tcal + tcalibration + 0.4u}
.param texp1={tfirst} texp2={tfirst+tperiod} texp3={tfirst+2*tperiod} texp4={tfirst+3*tperiod}
.param tstop={texp4 + tperiod}
.csparam tstop={tstop}

* Within each read the weights step 100 ns ahead of EXP, while PRST holds every photodiode,
* and the photocurrent flows for 0.5 us from a cycle after the release. RD comes while it
* still flows, because integration starts 150 ns after it ends.
.param tweight=-0.1u tphoto={trelease + tclock} tlight=0.5u trd=0.8u

* The photocurrents come from a 21 fF photodiode. The node holds more than that, so the drops
* fall short of the patterns', but the model is given the drops that the pixels achieved.
.param cpd=21f

* weights in uS (control volts) and drops in V, pattern p, pixel k as wp_k and dp_k
.param w1_1=4.40 w1_2=1.05 w1_3=3.88 w1_4=5.52
.param w2_1=2.00 w2_2=6.00 w2_3=3.80 w2_4=4.40
.param w3_1=2.90 w3_2=5.28 w3_3=3.00 w3_4=3.80
.param w4_1=2.48 w4_2=5.50 w4_3=1.12 w4_4=5.20
.param d1_1=0.100 d1_2=0.200 d1_3=0.250 d1_4=0.125
.param d2_1=0.200 d2_2=0.105 d2_3=0.050 d2_4=0.200
.param d3_1=0.100 d3_2=0.250 d3_3=0.200 d3_4=0.250
.param d4_1=0.250 d4_2=0.080 d4_3=0.250 d4_4=0.025

.include $ROOT/bench/models/references.spice

.include $ROOT/bench/include/column_drive.spice

* weights, stepped between reads
nweight1 vdd s1 control1 weight_step scale=1u
nweight2 vdd s2 control2 weight_step scale=1u
nweight3 vdd s3 control3 weight_step scale=1u
nweight4 vdd s4 control4 weight_step scale=1u
.model weight_step weight_step
vcontrol1 control1 0 pwl(0 {w1_1} {texp2+tweight} {w1_1} {texp2+tweight+10n} {w2_1}
+ {texp3+tweight} {w2_1} {texp3+tweight+10n} {w3_1} {texp4+tweight} {w3_1} {texp4+tweight+10n} {w4_1})
vcontrol2 control2 0 pwl(0 {w1_2} {texp2+tweight} {w1_2} {texp2+tweight+10n} {w2_2}
+ {texp3+tweight} {w2_2} {texp3+tweight+10n} {w3_2} {texp4+tweight} {w3_2} {texp4+tweight+10n} {w4_2})
vcontrol3 control3 0 pwl(0 {w1_3} {texp2+tweight} {w1_3} {texp2+tweight+10n} {w2_3}
+ {texp3+tweight} {w2_3} {texp3+tweight+10n} {w3_3} {texp4+tweight} {w3_3} {texp4+tweight+10n} {w4_3})
vcontrol4 control4 0 pwl(0 {w1_4} {texp2+tweight} {w1_4} {texp2+tweight+10n} {w2_4}
+ {texp3+tweight} {w2_4} {texp3+tweight+10n} {w3_4} {texp4+tweight} {w3_4} {texp4+tweight+10n} {w4_4})

* exposures and reads
vexp exp_src 0 pwl(0 0 {texp1} 0 {texp1+2n} {vddd} {texp1+0.2u} {vddd} {texp1+0.202u} 0
+ {texp2} 0 {texp2+2n} {vddd} {texp2+0.2u} {vddd} {texp2+0.202u} 0
+ {texp3} 0 {texp3+2n} {vddd} {texp3+0.2u} {vddd} {texp3+0.202u} 0
+ {texp4} 0 {texp4+2n} {vddd} {texp4+0.2u} {vddd} {texp4+0.202u} 0)
rexp exp_src exp 1k
vrd rd_src 0 pwl(0 0 {texp1+trd} 0 {texp1+trd+2n} {vddd} {texp1+trd+0.2u} {vddd} {texp1+trd+0.202u} 0
+ {texp2+trd} 0 {texp2+trd+2n} {vddd} {texp2+trd+0.2u} {vddd} {texp2+trd+0.202u} 0
+ {texp3+trd} 0 {texp3+trd+2n} {vddd} {texp3+trd+0.2u} {vddd} {texp3+trd+0.202u} 0
+ {texp4+trd} 0 {texp4+trd+2n} {vddd} {texp4+trd+0.2u} {vddd} {texp4+trd+0.202u} 0)
rrd rd_src rd 1k

* photodiodes, one photocurrent window for each read
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
xpd4 pd4 0 photodiode
.param t1={texp1+tphoto} t2={texp2+tphoto} t3={texp3+tphoto} t4={texp4+tphoto}
iphoto1 pd1 0 pwl(0 0 {t1} 0 {t1+2n} {cpd*d1_1/tlight} {t1+tlight} {cpd*d1_1/tlight} {t1+tlight+2n} 0
+ {t2} 0 {t2+2n} {cpd*d2_1/tlight} {t2+tlight} {cpd*d2_1/tlight} {t2+tlight+2n} 0
+ {t3} 0 {t3+2n} {cpd*d3_1/tlight} {t3+tlight} {cpd*d3_1/tlight} {t3+tlight+2n} 0
+ {t4} 0 {t4+2n} {cpd*d4_1/tlight} {t4+tlight} {cpd*d4_1/tlight} {t4+tlight+2n} 0)
iphoto2 pd2 0 pwl(0 0 {t1} 0 {t1+2n} {cpd*d1_2/tlight} {t1+tlight} {cpd*d1_2/tlight} {t1+tlight+2n} 0
+ {t2} 0 {t2+2n} {cpd*d2_2/tlight} {t2+tlight} {cpd*d2_2/tlight} {t2+tlight+2n} 0
+ {t3} 0 {t3+2n} {cpd*d3_2/tlight} {t3+tlight} {cpd*d3_2/tlight} {t3+tlight+2n} 0
+ {t4} 0 {t4+2n} {cpd*d4_2/tlight} {t4+tlight} {cpd*d4_2/tlight} {t4+tlight+2n} 0)
iphoto3 pd3 0 pwl(0 0 {t1} 0 {t1+2n} {cpd*d1_3/tlight} {t1+tlight} {cpd*d1_3/tlight} {t1+tlight+2n} 0
+ {t2} 0 {t2+2n} {cpd*d2_3/tlight} {t2+tlight} {cpd*d2_3/tlight} {t2+tlight+2n} 0
+ {t3} 0 {t3+2n} {cpd*d3_3/tlight} {t3+tlight} {cpd*d3_3/tlight} {t3+tlight+2n} 0
+ {t4} 0 {t4+2n} {cpd*d4_3/tlight} {t4+tlight} {cpd*d4_3/tlight} {t4+tlight+2n} 0)
iphoto4 pd4 0 pwl(0 0 {t1} 0 {t1+2n} {cpd*d1_4/tlight} {t1+tlight} {cpd*d1_4/tlight} {t1+tlight+2n} 0
+ {t2} 0 {t2+2n} {cpd*d2_4/tlight} {t2+tlight} {cpd*d2_4/tlight} {t2+tlight+2n} 0
+ {t3} 0 {t3+2n} {cpd*d3_4/tlight} {t3+tlight} {cpd*d3_4/tlight} {t3+tlight+2n} 0
+ {t4} 0 {t4+2n} {cpd*d4_4/tlight} {t4+tlight} {cpd*d4_4/tlight} {t4+tlight+2n} 0)

* Tolerance of this long transient: 1e-3, as in the column bench (see the note on
* simulator settings).
.option reltol=1e-3

.control
set num_threads=1
* the column bench's operating point: a 2 us transient with 1 ns steps where Newton fails
optran 1 1 1 1n 2u 0
save v(vdd) v(vhold) v(vref) v(pd1) v(pd2) v(pd3) v(pd4) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(vddd) v(cal_done) v(cal_err) v(cal) v(exp) v(rd) v(xcol.track) v(xcol.flip) v(xcol.prst_n)
+ v(xcol.vint) v(control1) v(control2) v(control3) v(control4)
tran 1n $&tstop 0 5n
.include $ROOT/bench/include/calibration_measures.spice
let vdd_now = v(vdd)[0]
echo vdd = $&vdd_now

* each read: its edges, output, drops and weights, every measure cleared ahead of it
let scale1 = @nweight1[scale]
let scale2 = @nweight2[scale]
let scale3 = @nweight3[scale]
let scale4 = @nweight4[scale]
let previous = 0
let t_previous = 0
let p = 1
while p <= 4
  let t_exp = -1
  let t_rd = -1
  let t_read = -1
  let t_release = -1
  let t_integrate = -1
  meas tran t_exp when v(exp)=$&mid rise=$&p
  meas tran t_rd when v(rd)=$&mid rise=$&p
  meas tran t_read when v(xcol.track)=$&mid fall=1 td=$&t_rd
  meas tran t_release when v(xcol.prst_n)=$&mid rise=1 td=$&t_exp
  meas tran t_integrate when v(xcol.flip)=$&mid rise=1 td=$&t_rd
  echo t_exp_p$&p = $&t_exp
  echo t_rd_p$&p = $&t_rd

  let out_read = -1
  let t_at = t_read + 200n
  meas tran out_read find vout at=$&t_at
  echo out_read_p$&p = $&out_read

.include $ROOT/bench/include/drop_measures.spice
  let drop = pd1_release - pd1_read
  echo drop1_p$&p = $&drop
  let drop = pd2_release - pd2_read
  echo drop2_p$&p = $&drop
  let drop = pd3_release - pd3_read
  echo drop3_p$&p = $&drop
  let drop = pd4_release - pd4_read
  echo drop4_p$&p = $&drop

  * weights as simulated
  meas tran level1 find v(control1) at=$&t_integrate
  meas tran level2 find v(control2) at=$&t_integrate
  meas tran level3 find v(control3) at=$&t_integrate
  meas tran level4 find v(control4) at=$&t_integrate
  let value = scale1*level1
  echo weight1_p$&p = $&value
  let value = scale2*level2
  echo weight2_p$&p = $&value
  let value = scale3*level3
  echo weight3_p$&p = $&value
  let value = scale4*level4
  echo weight4_p$&p = $&value

  * the weights' step ahead of this exposure, where pixel 1's control crosses halfway
  if p > 1
    let t_weight = -1
    let level = (previous + level1)/2
    meas tran t_weight when v(control1)=$&level cross=1 td=$&t_previous
    echo t_weight_p$&p = $&t_weight
  end
  let previous = level1
  let t_previous = t_read
  let p = p + 1
end
.endc
.end
