cedmaccolumn fit: photodiode level at the release of PRST and in back-to-back dark frames
.include $ROOT/bench/models/photodiode.spice
.include $ROOT/bench/models/references.spice
.include $ROOT/bench/include/frame_timing.spice

* Three idle cycles, then two frames as the trim logic runs them in calibration: PRST holds
* the photodiodes for release_cycles, and the 13 integrator cycles start at cycle 2. The first
* frame releases PRST on a settled column, the second release_cycles after the first frame's
* Cf short.
.param tedge=0.1n tidle={3*tclock}
.param trelease1={tidle+release_cycles*tclock} trelease2={tidle+tframe+release_cycles*tclock}

* The run stops 50 ns after the second frame's TRACK falls.
.param tstop={tidle+tframe+14*tclock+50n}
.csparam tstop={tstop}

* frame controls with the column's drivers, every edge on a cycle boundary
vsel sel_src 0 pwl(0 0 {tidle-tedge/2} 0 {tidle+tedge/2} {vddd})
vprstn prstn_src 0 pwl(0 0 {trelease1-tedge/2} 0 {trelease1+tedge/2} {vddd}
+ {tidle+tframe-tedge/2} {vddd} {tidle+tframe+tedge/2} 0
+ {trelease2-tedge/2} 0 {trelease2+tedge/2} {vddd})
vpre pre_src 0 pulse({vddd} 0 {tidle+3*tclock-tedge/2} {tedge} {tedge} {12*tclock-tedge} {tframe})
vrst rst_src 0 pulse({vddd} 0 {tidle+4*tclock-tedge/2} {tedge} {tedge} {11*tclock-tedge} {tframe})
vflip flip_src 0 pulse(0 {vddd} {tidle+4*tclock-tedge/2} {tedge} {tedge} {11*tclock-tedge} {tframe})
vtrack track_src 0 pulse(0 {vddd} {tidle+13*tclock-tedge/2} {tedge} {tedge} {tclock-tedge} {tframe})
vlow low_src 0 0
xbuf_sel sel sel_src vddd 0 sg13g2_buf_4
xbuf_prstn prst_n prstn_src vddd 0 sg13g2_buf_4
xbuf_pre pre pre_src vddd 0 sg13g2_buf_1
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_flip flip flip_src vddd 0 sg13g2_buf_1
xbuf_track track track_src vddd 0 sg13g2_buf_1
xbuf_low low low_src vddd 0 sg13g2_buf_1

* Trim DAC at mid-range (code 32), near where calibration ends, so that the first frame's
* output and the second frame's Cf short are those of a trimmed column.
vhigh high_src 0 {vddd}
xbuf_high high high_src vddd 0 sg13g2_buf_1
xtrim vdd 0 vrst col low low low low low low high trimdac

* four pixels at 4 uS, the design's dark offset point, with floating dark photodiodes
xpixel1 vdd 0 pd1 s1 col sel prst_n vrst pixel
xpixel2 vdd 0 pd2 s2 col sel prst_n vrst pixel
xpixel3 vdd 0 pd3 s3 col sel prst_n vrst pixel
xpixel4 vdd 0 pd4 s4 col sel prst_n vrst pixel
nweight1 vdd s1 weight g=4u
nweight2 vdd s2 weight g=4u
nweight3 vdd s3 weight g=4u
nweight4 vdd s4 weight g=4u
.model weight weight
xpd1 pd1 0 photodiode
xpd2 pd2 0 photodiode
xpd3 pd3 0 photodiode
xpd4 pd4 0 photodiode
cw_col col 0 50f
* wire estimate: column line past four pixel pitches and the DAC

* integrator with its next stages: the sampler, the comparator idle, the next layer
xintegrator vdd 0 ibias vcol vcolp vtop col vint pre rst flip integrator
xsampler vdd 0 vint vtop track vhold vref sampler
xcomparator vdd 0 vhold vref low over comparator
cload_vhold vhold 0 20f
.ic v(xcomparator.state)=0

.control
set num_threads=1
save v(pd1) v(pd2) v(pd3) v(pd4) v(vrst) v(prst_n) v(flip) v(track) v(vddd)
tran 1n $&tstop 0 1n

* PD 20 ns after the first release, and over the second frame's window, from the rise of
* FLIP to the fall of TRACK; every measure cleared ahead of it and printed raw
let mid = v(vddd)[0]/2
let t_release = -1
let t_flip = -1
let t_track = -1
meas tran t_release when v(prst_n)=$&mid rise=1
meas tran t_flip when v(flip)=$&mid rise=2
meas tran t_track when v(track)=$&mid fall=2
let t_at = t_release + 20n
let value = -1
meas tran value find v(vrst) at=$&t_at
echo vrst_release = $&value
let value = -1
meas tran value avg v(vrst) from=$&t_flip to=$&t_track
echo vrst_window = $&value
let k = 1
while k <= 4
  let value = -1
  meas tran value find v(pd$&k) at=$&t_at
  echo pd_release_$&k = $&value
  let value = -1
  meas tran value avg v(pd$&k) from=$&t_flip to=$&t_track
  echo pd_window_$&k = $&value
  let k = k + 1
end
.endc
.end
