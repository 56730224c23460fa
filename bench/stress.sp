sampler stress: terminal voltages of every device over track and hold at both input extremes

* supplies, the comparator and the TRACK buffer on their own sources so that the sampler's
* current can be read alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddt vddt 0 {vddd}
vddd vddd 0 {vddd}

* Frames of 1.3 us with TRACK in cycle 11 and the comparator clocked in cycle 12.
* VINT moves in the middle of each hold, giving in turn: 0.30 V static, 0.30 to 0.98 V,
* 0.98 to 0.30 V, 0.30 V to the top, the top static and the top to 0.30 V at the start of
* track. The top is the OTA's high output limit, 1.10 V at 1.32 V and about VDD less 80 mV
* below that.
.param vtopmost={min(1.10, vdd-0.08)}
vint_src int_src 0 pwl(0 0.30 1.8u 0.30 1.9u 0.98 3.1u 0.98 3.2u 0.30 4.4u 0.30 4.5u {vtopmost}
+ 7.0u {vtopmost} 7.1u 0.30)
xrint int_src vint 0 rppd w=1u l=3.62u b=0
vtop_src top_src 0 0.8
xrtop top_src vtop 0 rppd w=1u l=3.62u b=0

* TRACK and LATCH through stdcell buffers
vtrack track_src 0 pulse(0 {vddd} 1.1u 1n 1n 99n 1.3u)
xbtrack track track_src vddt 0 sg13g2_buf_1
vlatch latch_src 0 pulse(0 {vddd} 1.2u 1n 1n 49n 1.3u)
xblatch latch latch_src vddd 0 sg13g2_buf_1

* device under test and its loads: the comparator, and a 20 fF stand-in for the next
* layer's input
xdut vdd 0 vint vtop track vhold vref sampler
xcmp vddc 0 vhold vref latch over comparator
xbover over_buf over vddd 0 sg13g2_buf_1
xcnn vhold 0 cap_cmim w=3.6u l=3.6u

* The held nodes float at DC and the operating point with the comparator on them fails to
* converge at slow, so both start from their held values. The comparator's SR latch starts
* with its output low, off its metastable point.
.ic v(vhold)=0.3 v(vref)=0.8 v(xcmp.state)=0

.control
set num_threads=1
save vdd vint vtop track vhold vref i(vdd) i(vddt)
+ v(xdut.bottom_h) v(xdut.bottom_r) v(xdut.gate_h) v(xdut.gate_r) v(xdut.hold) v(xdut.hold_late)
+ v(xdut.mid_h) v(xdut.mid_r) v(xdut.pass_h) v(xdut.pass_r) v(xdut.top_h) v(xdut.top_r)
+ v(xdut.track_late) v(xdut.trk) v(xdut.vdl)
tran 0.1n 7.8u 0 0.1n

* largest |Vgs|, |Vgd|, |Vds| and |Vgb| of each device, d g s b as in the netlist
define mx(a, b) ((a gt b)*a + (a le b)*b)
define terminals(d, g, s) mx(mx(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))
let vmax = 0
let vgb = 0

* local rail, track input and hold phase
let vmax = mx(vmax, terminals(v(xdut.vdl), v(xdut.vdl), 0))
let vgb = mx(vgb, vecmax(abs(v(xdut.vdl) - 0)))
let vmax = mx(vmax, terminals(v(xdut.trk), v(xdut.trk), 0))
let vgb = mx(vgb, vecmax(abs(v(xdut.trk) - 0)))
let vmax = mx(vmax, terminals(v(xdut.hold), v(xdut.trk), 0))
let vgb = mx(vgb, vecmax(abs(v(xdut.trk) - 0)))
let vmax = mx(vmax, terminals(v(xdut.hold), v(xdut.trk), v(xdut.vdl)))
let vgb = mx(vgb, vecmax(abs(v(xdut.trk) - v(xdut.vdl))))

* signal switch
let vmax = mx(vmax, terminals(v(vint), v(xdut.gate_h), v(vhold)))
let vgb = mx(vgb, vecmax(abs(v(xdut.gate_h) - 0)))
let vmax = mx(vmax, terminals(v(vint), v(xdut.gate_h), v(xdut.bottom_h)))
let vgb = mx(vgb, vecmax(abs(v(xdut.gate_h) - 0)))
let vmax = mx(vmax, terminals(v(xdut.bottom_h), v(xdut.hold_late), 0))
let vgb = mx(vgb, vecmax(abs(v(xdut.hold_late) - 0)))
let vmax = mx(vmax, terminals(v(xdut.gate_h), v(xdut.pass_h), v(xdut.top_h)))
let vgb = mx(vgb, vecmax(abs(v(xdut.pass_h) - v(xdut.top_h))))
let vmax = mx(vmax, terminals(v(xdut.top_h), v(xdut.gate_h), v(xdut.vdl)))
let vgb = mx(vgb, vecmax(abs(v(xdut.gate_h) - v(xdut.top_h))))
let vmax = mx(vmax, terminals(v(xdut.pass_h), v(xdut.track_late), v(xdut.vdl)))
let vgb = mx(vgb, vecmax(abs(v(xdut.track_late) - v(xdut.vdl))))
let vmax = mx(vmax, terminals(v(xdut.pass_h), v(xdut.track_late), v(xdut.bottom_h)))
let vgb = mx(vgb, vecmax(abs(v(xdut.track_late) - 0)))
let vmax = mx(vmax, terminals(v(xdut.pass_h), v(xdut.gate_h), v(xdut.bottom_h)))
let vgb = mx(vgb, vecmax(abs(v(xdut.gate_h) - 0)))
let vmax = mx(vmax, terminals(v(xdut.gate_h), v(xdut.vdl), v(xdut.mid_h)))
let vgb = mx(vgb, vecmax(abs(v(xdut.vdl) - 0)))
let vmax = mx(vmax, terminals(v(xdut.mid_h), v(xdut.hold), 0))
let vgb = mx(vgb, vecmax(abs(v(xdut.hold) - 0)))
let vmax = mx(vmax, terminals(v(vdd), v(vdd), v(xdut.top_h)))
let vgb = mx(vgb, vecmax(abs(v(vdd) - v(xdut.top_h))))

* reference switch
let vmax = mx(vmax, terminals(v(vtop), v(xdut.gate_r), v(vref)))
let vgb = mx(vgb, vecmax(abs(v(xdut.gate_r) - 0)))
let vmax = mx(vmax, terminals(v(vtop), v(xdut.gate_r), v(xdut.bottom_r)))
let vgb = mx(vgb, vecmax(abs(v(xdut.gate_r) - 0)))
let vmax = mx(vmax, terminals(v(xdut.bottom_r), v(xdut.hold_late), 0))
let vgb = mx(vgb, vecmax(abs(v(xdut.hold_late) - 0)))
let vmax = mx(vmax, terminals(v(xdut.gate_r), v(xdut.pass_r), v(xdut.top_r)))
let vgb = mx(vgb, vecmax(abs(v(xdut.pass_r) - v(xdut.top_r))))
let vmax = mx(vmax, terminals(v(xdut.top_r), v(xdut.gate_r), v(xdut.vdl)))
let vgb = mx(vgb, vecmax(abs(v(xdut.gate_r) - v(xdut.top_r))))
let vmax = mx(vmax, terminals(v(xdut.pass_r), v(xdut.track_late), v(xdut.vdl)))
let vgb = mx(vgb, vecmax(abs(v(xdut.track_late) - v(xdut.vdl))))
let vmax = mx(vmax, terminals(v(xdut.pass_r), v(xdut.track_late), v(xdut.bottom_r)))
let vgb = mx(vgb, vecmax(abs(v(xdut.track_late) - 0)))
let vmax = mx(vmax, terminals(v(xdut.pass_r), v(xdut.gate_r), v(xdut.bottom_r)))
let vgb = mx(vgb, vecmax(abs(v(xdut.gate_r) - 0)))
let vmax = mx(vmax, terminals(v(xdut.gate_r), v(xdut.vdl), v(xdut.mid_r)))
let vgb = mx(vgb, vecmax(abs(v(xdut.vdl) - 0)))
let vmax = mx(vmax, terminals(v(xdut.mid_r), v(xdut.hold), 0))
let vgb = mx(vgb, vecmax(abs(v(xdut.hold) - 0)))
let vmax = mx(vmax, terminals(v(vdd), v(vdd), v(xdut.top_r)))
let vgb = mx(vgb, vecmax(abs(v(vdd) - v(xdut.top_r))))

* sampler supply current over the first frame, TRACK buffer included
let iavg = 1
let itrack = 1
meas tran iavg avg i(vdd) from=0 to=1.3u > /dev/null
meas tran itrack avg i(vddt) from=0 to=1.3u > /dev/null

* print only from a run that reached its end
let tend = time[length(time) - 1]
if tend ge 7.8e-6*0.9999
  echo "vmax_v = $&vmax"
  echo "vgb_max_v = $&vgb"
  if iavg lt 0
    let idd = -(iavg + itrack)*1e6
    echo "idd_ua = $&idd"
  end
end
.endc
.end
