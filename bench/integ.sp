cedmaccolumn integrator: full-scale, dark and over-trimmed frames

* Six frames of 13 cycles at 10 MHz: dark, dark, full scale, dark, over-trimmed, dark.
* Frame k starts at k*1.3 us with cycle 0, and its window runs from 0.2 us to 1.2 us.
.param tframe=1.3u tedge=0.1n

* supplies, the block's own through meters
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vblock_meter vdd vdd_block 0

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
xbias_out bias_meter bias_gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vbias_meter bias_meter ibias 0

* frame controls, all edges on the 100 ns clock
* TRACK starts high for 40 ns so that the hold node has an operating point
vpre pre_src 0 pulse({vddd} 0 {100n-tedge/2} {tedge} {tedge} {1200n-tedge} {tframe})
vrst rst_src 0 pulse({vddd} 0 {200n-tedge/2} {tedge} {tedge} {1100n-tedge} {tframe})
vflip flip_src 0 pulse(0 {vddd} {200n-tedge/2} {tedge} {tedge} {1100n-tedge} {tframe})
vtrack track_src 0 pwl(0 {vddd} 40n {vddd} {40n+tedge} 0 {1100n-tedge/2} 0 {1100n+tedge/2} {vddd} {1200n-tedge/2} {vddd} {1200n+tedge/2} 0
+ {1*tframe+1100n-tedge/2} 0 {1*tframe+1100n+tedge/2} {vddd} {1*tframe+1200n-tedge/2} {vddd} {1*tframe+1200n+tedge/2} 0
+ {2*tframe+1100n-tedge/2} 0 {2*tframe+1100n+tedge/2} {vddd} {2*tframe+1200n-tedge/2} {vddd} {2*tframe+1200n+tedge/2} 0
+ {3*tframe+1100n-tedge/2} 0 {3*tframe+1100n+tedge/2} {vddd} {3*tframe+1200n-tedge/2} {vddd} {3*tframe+1200n+tedge/2} 0
+ {4*tframe+1100n-tedge/2} 0 {4*tframe+1100n+tedge/2} {vddd} {4*tframe+1200n-tedge/2} {vddd} {4*tframe+1200n+tedge/2} 0
+ {5*tframe+1100n-tedge/2} 0 {5*tframe+1100n+tedge/2} {vddd} {5*tframe+1200n-tedge/2} {vddd} {5*tframe+1200n+tedge/2} 0)
vlow low_src 0 0
xbuf_pre pre pre_src vddd 0 sg13g2_buf_1
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_flip flip flip_src vddd 0 sg13g2_buf_1
xbuf_track track track_src vddd 0 sg13g2_buf_1
xbuf_low low low_src vddd 0 sg13g2_buf_1

* input windows: full scale in frame 2, over-trim in frame 4
vfull full_src 0 pwl(0 0 {2*tframe+200n-tedge/2} 0 {2*tframe+200n+tedge/2} {vddd}
+ {2*tframe+1200n-tedge/2} {vddd} {2*tframe+1200n+tedge/2} 0)
vover over_src 0 pwl(0 0 {4*tframe+200n-tedge/2} 0 {4*tframe+200n+tedge/2} {vddd}
+ {4*tframe+1200n-tedge/2} {vddd} {4*tframe+1200n+tedge/2} 0)
xbuf_full full full_src vddd 0 sg13g2_buf_1
xinv_full full_n full vddd 0 sg13g2_inv_1
xbuf_over over over_src vddd 0 sg13g2_buf_1
xinv_over over_n over vddd 0 sg13g2_inv_1
vdump dump 0 0.35

* full-scale source: low-voltage cascode PMOS mirror steered onto COL
ifull_ref full_gate 0 5.28u
ifull_casc_ref full_casc_gate 0 1u
xfull_cbias full_casc_gate full_casc_gate vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfull_diode full_ref_mid full_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.04p ad=1.36p ps=12.36u pd=8.68u
xfull_cdiode full_gate full_casc_gate full_ref_mid vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=12.36u pd=8.68u
xfull_out full_mid full_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.04p ad=1.36p ps=12.36u pd=8.68u
xfull_cout full_drain full_casc_gate full_mid vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=1.36p ps=12.36u pd=8.68u
xfull_on full_col full_n full_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfull_off dump full full_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vfull_meter full_col col 0

* over-trim sink: cascoded NMOS mirror steered off COL
iover_ref 0 over_casc_gate 1.7u
xover_diode over_gate over_gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xover_cdiode over_casc_gate over_casc_gate over_gate 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xover_out over_mid over_gate 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xover_cout over_drain over_casc_gate over_mid 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xover_on col over over_drain 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xover_off dump over_n over_drain 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrator under test
xdut vdd_block 0 ibias vcol vcolp vtop col vint pre rst flip integrator

* COL load: four pixels in reset and deselected, the trim DAC at code 0, the column wire
xpixel1 vdd 0 pd1 vdd col low low vrst pixel
xpixel2 vdd 0 pd2 vdd col low low vrst pixel
xpixel3 vdd 0 pd3 vdd col low low vrst pixel
xpixel4 vdd 0 pd4 vdd col low low vrst pixel
xtrim vdd 0 vrst col low low low low low low low trimdac
cw_col col 0 50f
* wire estimate: column line past four pixel pitches and the DAC

* next stages: the sampler, the idle comparator and the next layer
xsampler vdd 0 vint vtop track hold vref sampler
xcomparator vdd 0 hold vref low over comparator
cload_hold hold 0 20f

* comparator's SR latch starts with its output low, off its metastable point
.ic v(xcomparator.state)=0

.control
set num_threads=1
save v(vint) v(vtop) i(vblock_meter) i(vbias_meter) i(vfull_meter)
tran 1n 7.8u 0 1n
linearize v(vint) v(vtop) i(vblock_meter) i(vbias_meter) i(vfull_meter)

* 1 ns per point from here on, so point k is at k ns
let ok = 1
if length(time) < 7801
  let ok = 0
end

* Each frame's output 15 ns after its window closes, read against VTOP. COL carries the
* OTA's input error, about 20 mV at full scale, while current flows and returns when it stops,
* and VINT follows it, so a read within 10 ns of the window's end lands on that step.
let out = v(vtop) - v(vint)
let outs = vector(6)
let k = 0
while k < 6
  let outs[k] = out[1300*k + 1215]
  let k = k + 1
end

* charge of the full-scale window over 1101 points, 5.28 pC when the source is exact
let charge = 1.101u*mean(i(vfull_meter)[2750,3850])

* over-trim peak, and supply current over the reference dark frame
let vint_peak = vecmax(v(vint)[5200,6500])
let block_current = mean(i(vblock_meter)[1300,2600])
let bias_current = mean(i(vbias_meter)[1300,2600])

if ok = 1
  let out_fs_v = outs[2]
  let gain_err_pct = 100*((outs[2] - outs[1])/(charge/10.56p) - 1)
  let dark_mv = 1000*outs[1]
  let dark_after_fs_mv = 1000*abs(outs[3] - outs[1])
  let vint_max_v = vint_peak
  let recover_mv = 1000*abs(outs[5] - outs[1])
  let idd_ua = 1e6*(block_current + bias_current)
  echo "out_fs_v = $&out_fs_v"
  echo "gain_err_pct = $&gain_err_pct"
  echo "dark_mv = $&dark_mv"
  echo "dark_after_fs_mv = $&dark_after_fs_mv"
  echo "vint_max_v = $&vint_max_v"
  echo "recover_mv = $&recover_mv"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
