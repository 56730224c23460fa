cedmaccolumn fit: integrator gain, offset and limits, sampler pedestal and droop

* Four frames of 13 cycles at 10 MHz: dark, full scale, twice full scale, over-trimmed.
* Frame k starts at k*1.3 us with cycle 0, and its window runs from 0.2 us to 1.2 us.
* The input current flows through the whole frame, as a pixel's does, so that each read at
* the fall of TRACK sees the loop's error under current as a column read does.
.param tframe=1.3u tedge=0.1n

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* references through their source resistance
vvcol vcol_src 0 0.35
rvcol vcol_src vcol 1k
vvcolp vcolp_src 0 0.35
rvcolp vcolp_src vcolp 1k
vvtop vtop_src 0 0.8
rvtop vtop_src vtop 1k
vvrst vrst_src 0 {vdd-0.50}
rvrst vrst_src vrst 1k

* bias current from a PMOS mirror
ibias_ref bias_gate 0 1u
xbias_diode bias_gate bias_gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_out ibias bias_gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* frame controls, all edges on the 100 ns clock
* TRACK starts high for 40 ns so that the hold node has an operating point
vpre pre_src 0 pulse({vddd} 0 {100n-tedge/2} {tedge} {tedge} {1200n-tedge} {tframe})
vrst rst_src 0 pulse({vddd} 0 {200n-tedge/2} {tedge} {tedge} {1100n-tedge} {tframe})
vflip flip_src 0 pulse(0 {vddd} {200n-tedge/2} {tedge} {tedge} {1100n-tedge} {tframe})
vtrack track_src 0 pwl(0 {vddd} 40n {vddd} {40n+tedge} 0 {1100n-tedge/2} 0 {1100n+tedge/2} {vddd} {1200n-tedge/2} {vddd} {1200n+tedge/2} 0
+ {1*tframe+1100n-tedge/2} 0 {1*tframe+1100n+tedge/2} {vddd} {1*tframe+1200n-tedge/2} {vddd} {1*tframe+1200n+tedge/2} 0
+ {2*tframe+1100n-tedge/2} 0 {2*tframe+1100n+tedge/2} {vddd} {2*tframe+1200n-tedge/2} {vddd} {2*tframe+1200n+tedge/2} 0
+ {3*tframe+1100n-tedge/2} 0 {3*tframe+1100n+tedge/2} {vddd} {3*tframe+1200n-tedge/2} {vddd} {3*tframe+1200n+tedge/2} 0)
vlow low_src 0 0
xbuf_pre pre pre_src vddd 0 sg13g2_buf_1
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_flip flip flip_src vddd 0 sg13g2_buf_1
xbuf_track track track_src vddd 0 sg13g2_buf_1
xbuf_low low low_src vddd 0 sg13g2_buf_1

* input steering, switched in the precharge cycle: source on in frames 1 and 2, sink in frame 3
vsource source_src 0 pwl(0 0 {tframe+50n-tedge/2} 0 {tframe+50n+tedge/2} {vddd}
+ {3*tframe+50n-tedge/2} {vddd} {3*tframe+50n+tedge/2} 0)
vsink sink_src 0 pwl(0 0 {3*tframe+50n-tedge/2} 0 {3*tframe+50n+tedge/2} {vddd})
xbuf_source source source_src vddd 0 sg13g2_buf_1
xinv_source source_n source vddd 0 sg13g2_inv_1
xbuf_sink sink sink_src vddd 0 sg13g2_buf_1
xinv_sink sink_n sink vddd 0 sg13g2_inv_1
vdump dump 0 0.35

* source: low-voltage cascode PMOS mirror, full scale, then twice full scale from frame 2
ifull_ref full_gate 0 pwl(0 5.28u {2*tframe+50n} 5.28u {2*tframe+60n} 10.56u)
ifull_casc_ref full_casc_gate 0 1u
xfull_cbias full_casc_gate full_casc_gate vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfull_diode full_ref_mid full_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.04p ad=1.36p ps=12.36u pd=8.68u
xfull_cdiode full_gate full_casc_gate full_ref_mid vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=12.36u pd=8.68u
xfull_out full_mid full_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.04p ad=1.36p ps=12.36u pd=8.68u
xfull_cout full_drain full_casc_gate full_mid vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=12.36u pd=8.68u
xfull_on full_col source_n full_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfull_off dump source full_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vfull_meter full_col col 0

* over-trim sink: cascoded NMOS mirror, 4 uA, so that VINT meets its upper limit in the window
iover_ref 0 over_casc_gate 4u
xover_diode over_gate over_gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xover_cdiode over_casc_gate over_casc_gate over_gate 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xover_out over_mid over_gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xover_cout over_drain over_casc_gate over_mid 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xover_on col sink over_drain 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xover_off dump sink_n over_drain 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrator under test
xdut vdd 0 ibias vcol vcolp vtop col vint pre rst flip integrator

* COL load: four pixels in reset and deselected, the trim DAC at code 0, the column wire
xpixel1 vdd 0 pd1 vdd col low low vrst pixel
xpixel2 vdd 0 pd2 vdd col low low vrst pixel
xpixel3 vdd 0 pd3 vdd col low low vrst pixel
xpixel4 vdd 0 pd4 vdd col low low vrst pixel
xtrim vdd 0 vrst col low low low low low low low trimdac
cw_col col 0 50f
* wire estimate: column line past four pixel pitches and the DAC

* next stages: the sampler, the comparator idle as in a read, and the next layer
xsampler vdd 0 vint vtop track vhold vref sampler
xcomparator vdd 0 vhold vref low over comparator
cload_vhold vhold 0 20f

* comparator's SR latch starts with its output low, off its metastable point
.ic v(xcomparator.state)=0

.control
set num_threads=1
save v(vint) v(vtop) v(vhold) v(vref) v(col) v(xdut.plate) v(flip) v(track) v(vddd) i(vfull_meter)
tran 1n 5.12u 0 1n

* Every measure is cleared ahead of it and printed raw; tools/model_fit.py does the
* arithmetic. The fall of TRACK ends each window, its rise at 40 ns aside.
let mid = v(vddd)[0]/2
let cf_voltage = v(col) - v(xdut.plate)
let held = v(vhold) - v(vref)
let k = 0
while k < 4
  let number = k + 1
  let falls = k + 2
  let t_flip = -1
  let t_track = -1
  meas tran t_flip when v(flip)=$&mid rise=$&number
  meas tran t_track when v(track)=$&mid fall=$&falls
  echo t_flip_f$&k = $&t_flip
  echo t_track_f$&k = $&t_track

  * output and its reference at the fall of TRACK, the held difference after it in frames 0 and 1
  let value = -1
  meas tran value find v(vint) at=$&t_track
  echo vint_f$&k = $&value
  let value = -1
  meas tran value find v(vtop) at=$&t_track
  echo vtop_f$&k = $&value
  if k < 2
    let t_at = t_track + 200n
    let value = -1
    meas tran value find held at=$&t_at
    echo held_f$&k = $&value
    echo t_held_f$&k = $&t_at
    let t_at = t_track + 1000n
    let value = -1
    meas tran value find held at=$&t_at
    echo held_late_f$&k = $&value
    echo t_held_late_f$&k = $&t_at
  end

  * charge into COL and the voltage across Cf, from 50 ns after FLIP, once the plate is on VINT
  let t_start = t_flip + 50n
  echo t_start_f$&k = $&t_start
  let value = -1
  meas tran value integ i(vfull_meter) from=$&t_start to=$&t_track
  echo charge_f$&k = $&value
  let value = -1
  meas tran value find cf_voltage at=$&t_start
  echo cf_start_f$&k = $&value
  let value = -1
  meas tran value find cf_voltage at=$&t_track
  echo cf_end_f$&k = $&value

  * output limits inside the window
  let value = -1
  meas tran value min v(vint) from=$&t_flip to=$&t_track
  echo vint_low_f$&k = $&value
  let value = -1
  meas tran value max v(vint) from=$&t_flip to=$&t_track
  echo vint_high_f$&k = $&value
  let k = k + 1
end
.endc
.end
