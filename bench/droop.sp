sampler droop: held value over 2 us while VINT swings over its range, held at 0.30 V and at 0.80 V

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* VINT is the disturbance here, a triangle from 0.30 to 1.10 V through 1 kOhm.
* A first track onto 0.80 V ends at 0.2 us, so that both measured holds follow a full-scale
* step, as they would in a column. Track onto 0.30 V ends at 1.2 us and onto 0.80 V at 3.6 us.
vint_src int_src 0 pwl(0 0.80 0.25u 0.80 0.35u 0.30 1.25u 0.30 1.65u 1.10 2.05u 0.30 2.45u 1.10
+ 2.85u 0.30 3.25u 0.80 3.65u 0.80 4.0u 1.10 4.4u 0.30 4.8u 1.10 5.2u 0.30 5.6u 0.80)
xrint int_src vint 0 rppd w=1u l=3.62u b=0
vtop_src top_src 0 0.8
xrtop top_src vtop 0 rppd w=1u l=3.62u b=0

* TRACK through a stdcell buffer, the comparator clock held low as in a readout frame
vtrack track_src 0 pwl(0 0 0.1u 0 0.101u {vddd} 0.2u {vddd} 0.201u 0 1.1u 0 1.101u {vddd}
+ 1.2u {vddd} 1.201u 0 3.5u 0 3.501u {vddd} 3.6u {vddd} 3.601u 0)
xbtrack track track_src vddd 0 sg13g2_buf_1
xblatch latch 0 vddd 0 sg13g2_buf_1

* device under test and its loads: the comparator, and a 20 fF stand-in for the next
* layer's input
xdut vdd 0 vint vtop track vhold vref sampler
xcmp vdd 0 vhold vref latch over comparator
xbover over_buf over vddd 0 sg13g2_buf_1
xcnn vhold 0 cap_cmim w=3.6u l=3.6u

* The held nodes float at DC and the operating point with the comparator on them fails to
* converge at slow, so both start from their held values. The comparator's SR latch starts
* with its output low, off its metastable point.
.ic v(vhold)=0.8 v(vref)=0.8 v(xcmp.state)=0

.control
set num_threads=1
save vint track vhold vref
tran 0.1n 5.7u 0 0.2n

* held value 20 ns after TRACK falls, then its largest excursion over 2 us
let start = -1
let high = -1
let low = -1
meas tran start find v(vhold) at=1.22u > /dev/null
meas tran high max v(vhold) from=1.22u to=3.22u > /dev/null
meas tran low min v(vhold) from=1.22u to=3.22u > /dev/null
let up = high - start
let down = start - low
let part_low = (up gt down)*up - (up le down)*down
let found_low = (start ge 0)*(high ge 0)*(low ge 0)

let start = -1
let high = -1
let low = -1
meas tran start find v(vhold) at=3.62u > /dev/null
meas tran high max v(vhold) from=3.62u to=5.62u > /dev/null
meas tran low min v(vhold) from=3.62u to=5.62u > /dev/null
let up = high - start
let down = start - low
let part_high = (up gt down)*up - (up le down)*down
let found_high = (start ge 0)*(high ge 0)*(low ge 0)

let tend = time[length(time) - 1]
if tend ge 5.7e-6*0.9999
  if found_low*found_high gt 0
    let droop_low = part_low*1e3
    let droop_high = part_high*1e3
    let droop = abs(droop_low)
    if abs(droop_high) gt droop
      let droop = abs(droop_high)
    end
    echo "droop_mv = $&droop"
    echo "droop_low_mv = $&droop_low"
    echo "droop_high_mv = $&droop_high"
  end
end
.endc
.end
