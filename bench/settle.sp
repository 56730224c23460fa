sampler settling: integrator and sampler, a full-scale step at the start of track, falling then rising

* Three frames of 13 cycles at 10 MHz: dark, full scale, dark. VHOLD steps from 0.80 to
* 0.30 V at the track of frame 1 and back at the track of frame 2.
.param tframe=1.3u tedge=0.1n

* supplies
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

* frame controls on the 100 ns clock
vpre pre_src 0 pulse({vddd} 0 {100n-tedge/2} {tedge} {tedge} {1200n-tedge} {tframe})
vrst rst_src 0 pulse({vddd} 0 {200n-tedge/2} {tedge} {tedge} {1100n-tedge} {tframe})
vflip flip_src 0 pulse(0 {vddd} {200n-tedge/2} {tedge} {tedge} {1100n-tedge} {tframe})
vtrack track_src 0 pulse(0 {vddd} {1100n-tedge/2} {tedge} {tedge} {100n-tedge} {tframe})
vlow low_src 0 0
xbuf_pre pre pre_src vddd 0 sg13g2_buf_1
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_flip flip flip_src vddd 0 sg13g2_buf_1
xbuf_track track track_src vddd 0 sg13g2_buf_1
xbuf_low low low_src vddd 0 sg13g2_buf_1

* Full-scale charge, 5.28 pC, delivered over cycles 2 to 10 of frame 1 (5.87 uA for 0.9 us)
* rather than 5.28 uA over the whole window. VINT then stands still in cycle 11, so the
* step is clean and its settling is not hidden behind a 0.5 mV/ns ramp.
vwin win_src 0 pwl(0 0 {tframe+200n-tedge/2} 0 {tframe+200n+tedge/2} {vddd}
+ {tframe+1100n-tedge/2} {vddd} {tframe+1100n+tedge/2} 0)
xbuf_win win win_src vddd 0 sg13g2_buf_1
xinv_win win_n win vddd 0 sg13g2_inv_1
vdump dump 0 0.35

* cascoded PMOS mirror steered onto COL
isource_ref source_gate 0 5.87u
isource_cref source_cgate 0 1u
xsource_cbias source_cgate source_cgate vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsource_diode source_rmid source_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsource_cdiode source_gate source_cgate source_rmid vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsource_out source_mid source_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsource_cout source_drain source_cgate source_mid vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsource_on col win_n source_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsource_off dump win source_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrator
xint vdd 0 ibias vcol vcolp vtop col vint pre rst flip integrator

* COL load: four pixels deselected and in reset, the trim DAC at code 0, the column wire
xpixel1 vdd 0 pd1 vdd col low low vrst pixel
xpixel2 vdd 0 pd2 vdd col low low vrst pixel
xpixel3 vdd 0 pd3 vdd col low low vrst pixel
xpixel4 vdd 0 pd4 vdd col low low vrst pixel
xtrim vdd 0 vrst col low low low low low low low trimdac
* wire estimate
cw_col col 0 50f

* sampler and its loads: the comparator, idle in readout frames, and a 20 fF stand-in for
* the next layer's input
xdut vdd 0 vint vtop track vhold vref sampler
xcmp vdd 0 vhold vref low over comparator
xbuf_over over_buf over vddd 0 sg13g2_buf_1
xcnn vhold 0 cap_cmim w=3.6u l=3.6u

* The held nodes float at DC and the operating point with the comparator on them fails to
* converge at slow, so both start from their held values. The comparator's SR latch starts
* with its output low, off its metastable point.
.ic v(vhold)=0.8 v(vref)=0.8 v(xcmp.state)=0

.control
set num_threads=1
save vint vhold vref track vddd
tran 0.1n 3.85u 0 0.2n
wrdata settle_wave v(vhold) v(vref) v(track) v(vint)

* Settling of frame k: from TRACK crossing half the logic supply upwards to the last
* crossing of either edge of a 2.5 mV band around VHOLD 1 ns before TRACK falls. A frame
* whose VHOLD did not move by at least 0.4 V gives no figure.
let half = v(vddd)[0]/2
let settle = vector(3)
let found = vector(3)
let k = 1
while k le 2
  let edge = k + 1
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(track)=$&half rise=$&edge > /dev/null
  meas tran t_down when v(track)=$&half fall=$&edge > /dev/null
  if t_up gt 0
    if t_down gt t_up
      let t_end = t_down - 1n
      let t_before = t_up - 1n
      let final = -1
      let before = -1
      meas tran final find v(vhold) at=$&t_end > /dev/null
      meas tran before find v(vhold) at=$&t_before > /dev/null
      if final gt 0
        if before gt 0
          if abs(final - before) gt 0.4
            let band_high = final + 2.5m
            let band_low = final - 2.5m
            let cross_high = -1
            let cross_low = -1
            meas tran cross_high when v(vhold)=$&band_high cross=LAST from=$&t_up to=$&t_end > /dev/null
            meas tran cross_low when v(vhold)=$&band_low cross=LAST from=$&t_up to=$&t_end > /dev/null
            let last = (cross_high gt cross_low)*cross_high + (cross_high le cross_low)*cross_low
            if last gt t_up
              let settle[k] = (last - t_up)*1e9
              let found[k] = 1
            end
          end
        end
      end
    end
  end
  let k = k + 1
end

if found[1]*found[2] gt 0
  let t_fall = settle[1]
  let t_rise = settle[2]
  let t_worst = (t_fall gt t_rise)*t_fall + (t_fall le t_rise)*t_rise
  echo "t_settle_ns = $&t_worst"
  echo "t_settle_rise_ns = $&t_rise"
  echo "t_settle_fall_ns = $&t_fall"
end
.endc
.end
