cedmaccolumn: photodiode charge of one exposed read, to set the column bench's photocurrents
.include $ROOT/bench/models/photodiode.spice
.include $ROOT/bench/models/references.spice
.include $ROOT/bench/include/frame_timing.spice
.include $ROOT/bench/include/exposure_timing.spice

* pattern under test, and the PD capacitance that sets each photocurrent; the achieved drops
* give the charge that PD really takes for each drop
.param pattern=1 cpd1=21f cpd2=21f cpd3=21f cpd4=21f
.include $ROOT/bench/include/patterns.spice
.csparam charge1={cpd1*drop1}
.csparam charge2={cpd2*drop2}
.csparam charge3={cpd3*drop3}
.csparam charge4={cpd4*drop4}

* The read of the column bench after EXP at texp, edge for edge as trim_sar runs it when EXP
* and RD rise half a cycle ahead of a clock edge: PRST lets go at the release, and the read
* frame starts in its cycle 2 (precharge) tsync after RD.
.param tedge=0.1n texp=0.3u
.param trel={texp + trelease - tclock/2}
.param tframe_start={texp + tread + tsync - tclock/2}
.param tpre={tframe_start + tclock} tflip={tframe_start + 2*tclock}
.param ttrack={tframe_start + 11*tclock} tend={tframe_start + 12*tclock}
.param tstop={tend + 50n}
.csparam tstop={tstop}

* frame controls with the column's drivers
vsel sel_src 0 pwl(0 0 {texp-tedge/2} 0 {texp+tedge/2} {vddd})
vprstn prstn_src 0 pwl(0 0 {trel-tedge/2} 0 {trel+tedge/2} {vddd})
vpre pre_src 0 pwl(0 {vddd} {tpre-tedge/2} {vddd} {tpre+tedge/2} 0)
vrst rst_src 0 pwl(0 {vddd} {tflip-tedge/2} {vddd} {tflip+tedge/2} 0)
vflip flip_src 0 pwl(0 0 {tflip-tedge/2} 0 {tflip+tedge/2} {vddd})
vtrack track_src 0 pwl(0 0 {ttrack-tedge/2} 0 {ttrack+tedge/2} {vddd} {tend-tedge/2} {vddd} {tend+tedge/2} 0)
vlow low_src 0 0
vhigh high_src 0 {vddd}
xbuf_sel sel sel_src vddd 0 sg13g2_buf_4
xbuf_prstn prst_n prstn_src vddd 0 sg13g2_buf_4
xbuf_pre pre pre_src vddd 0 sg13g2_buf_1
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_flip flip flip_src vddd 0 sg13g2_buf_1
xbuf_track track track_src vddd 0 sg13g2_buf_1
xbuf_low low low_src vddd 0 sg13g2_buf_1
xbuf_high high high_src vddd 0 sg13g2_buf_1

* trim DAC at mid-range with the half-LSB sink on, as in a read
xtrim vdd 0 vrst col high low low low low low high trimdac

* four pixels with the pattern's weights
xpixel1 vdd 0 pd1 s1 col sel prst_n vrst pixel
xpixel2 vdd 0 pd2 s2 col sel prst_n vrst pixel
xpixel3 vdd 0 pd3 s3 col sel prst_n vrst pixel
xpixel4 vdd 0 pd4 s4 col sel prst_n vrst pixel
nweight1 vdd s1 weight g={g1}
nweight2 vdd s2 weight g={g2}
nweight3 vdd s3 weight g={g3}
nweight4 vdd s4 weight g={g4}
.model weight weight
xpd1 pd1 0 photodiode iph={cpd1*drop1/tlight} ton={texp+tphoto} toff={texp+tphoto+tlight}
xpd2 pd2 0 photodiode iph={cpd2*drop2/tlight} ton={texp+tphoto} toff={texp+tphoto+tlight}
xpd3 pd3 0 photodiode iph={cpd3*drop3/tlight} ton={texp+tphoto} toff={texp+tphoto+tlight}
xpd4 pd4 0 photodiode iph={cpd4*drop4/tlight} ton={texp+tphoto} toff={texp+tphoto+tlight}
cw_col col 0 50f
* wire estimate: column line past four pixel pitches and the DAC

* integrator with its next stages: the sampler, the comparator idle, the next layer
xintegrator vdd 0 ibias vcol vcolp vtop col vint pre rst flip integrator
xsampler vdd 0 vint vtop track vhold vref sampler
xcomparator vdd 0 vhold vref low over comparator
cload_vhold vhold 0 20f
.ic v(xcomparator.state)=0

.option reltol=1e-3

.control
set num_threads=1
save v(pd1) v(pd2) v(pd3) v(pd4) v(prst_n) v(flip) v(track) v(vddd)
tran 1n $&tstop 0 5n

let mid = v(vddd)[0]/2
let t_release = -1
let t_integrate = -1
let t_read = -1
meas tran t_release when v(prst_n)=$&mid rise=1
meas tran t_integrate when v(flip)=$&mid rise=1
meas tran t_read when v(track)=$&mid fall=1
.include $ROOT/bench/include/drop_measures.spice

* charge that each photocurrent delivered
echo charge1 = $&charge1
echo charge2 = $&charge2
echo charge3 = $&charge3
echo charge4 = $&charge4
.endc
.end
