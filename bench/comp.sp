comparator trip point, decision time and supply current

* supplies, the comparator on its own source for its current
vdd vdd 0 {vdd}
vddcomp vdd_comp 0 {vdd}
vddd vddd 0 {vddd}

* VTOP through 1 kOhm. Both source resistors are ideal: they stand in for the
* integrator's output, and they are not devices of the column.
vtop top_src 0 0.8
rtop top_src top_in 1k

* input: VTOP plus a staircase through 1 kOhm in place of the integrator, because the
* trip point needs steps of 0.25 mV that a frame of the integrator cannot set
* Decisions 0 to 4 are -20 mV, +1 mV, -1 mV, +200 mV (INP at 1.0 V) and
* -500 mV (INP at 0.3 V). Then 80 steps of 0.25 mV from -9.875 to +9.875 mV
* find the trip point. No step lands on zero, where the nominal circuit is
* exactly balanced and would stay metastable.
vint int_src shift 0.8
vshift shift stair dc 0
vstair stair 0 pwl(
+ 0n -0.02 210n -0.02 212n 0.001 410n 0.001 412n -0.001 610n -0.001
+ 612n 0.2 810n 0.2 812n -0.5 1010n -0.5 1012n -0.009875 1210n -0.009875
+ 1212n -0.009625 1410n -0.009625 1412n -0.009375 1610n -0.009375 1612n -0.009125 1810n -0.009125
+ 1812n -0.008875 2010n -0.008875 2012n -0.008625 2210n -0.008625 2212n -0.008375 2410n -0.008375
+ 2412n -0.008125 2610n -0.008125 2612n -0.007875 2810n -0.007875 2812n -0.007625 3010n -0.007625
+ 3012n -0.007375 3210n -0.007375 3212n -0.007125 3410n -0.007125 3412n -0.006875 3610n -0.006875
+ 3612n -0.006625 3810n -0.006625 3812n -0.006375 4010n -0.006375 4012n -0.006125 4210n -0.006125
+ 4212n -0.005875 4410n -0.005875 4412n -0.005625 4610n -0.005625 4612n -0.005375 4810n -0.005375
+ 4812n -0.005125 5010n -0.005125 5012n -0.004875 5210n -0.004875 5212n -0.004625 5410n -0.004625
+ 5412n -0.004375 5610n -0.004375 5612n -0.004125 5810n -0.004125 5812n -0.003875 6010n -0.003875
+ 6012n -0.003625 6210n -0.003625 6212n -0.003375 6410n -0.003375 6412n -0.003125 6610n -0.003125
+ 6612n -0.002875 6810n -0.002875 6812n -0.002625 7010n -0.002625 7012n -0.002375 7210n -0.002375
+ 7212n -0.002125 7410n -0.002125 7412n -0.001875 7610n -0.001875 7612n -0.001625 7810n -0.001625
+ 7812n -0.001375 8010n -0.001375 8012n -0.001125 8210n -0.001125 8212n -0.000875 8410n -0.000875
+ 8412n -0.000625 8610n -0.000625 8612n -0.000375 8810n -0.000375 8812n -0.000125 9010n -0.000125
+ 9012n 0.000125 9210n 0.000125 9212n 0.000375 9410n 0.000375 9412n 0.000625 9610n 0.000625
+ 9612n 0.000875 9810n 0.000875 9812n 0.001125 10010n 0.001125 10012n 0.001375 10210n 0.001375
+ 10212n 0.001625 10410n 0.001625 10412n 0.001875 10610n 0.001875 10612n 0.002125 10810n 0.002125
+ 10812n 0.002375 11010n 0.002375 11012n 0.002625 11210n 0.002625 11212n 0.002875 11410n 0.002875
+ 11412n 0.003125 11610n 0.003125 11612n 0.003375 11810n 0.003375 11812n 0.003625 12010n 0.003625
+ 12012n 0.003875 12210n 0.003875 12212n 0.004125 12410n 0.004125 12412n 0.004375 12610n 0.004375
+ 12612n 0.004625 12810n 0.004625 12812n 0.004875 13010n 0.004875 13012n 0.005125 13210n 0.005125
+ 13212n 0.005375 13410n 0.005375 13412n 0.005625 13610n 0.005625 13612n 0.005875 13810n 0.005875
+ 13812n 0.006125 14010n 0.006125 14012n 0.006375 14210n 0.006375 14212n 0.006625 14410n 0.006625
+ 14412n 0.006875 14610n 0.006875 14612n 0.007125 14810n 0.007125 14812n 0.007375 15010n 0.007375
+ 15012n 0.007625 15210n 0.007625 15212n 0.007875 15410n 0.007875 15412n 0.008125 15610n 0.008125
+ 15612n 0.008375 15810n 0.008375 15812n 0.008625 16010n 0.008625 16012n 0.008875 16210n 0.008875
+ 16212n 0.009125 16410n 0.009125 16412n 0.009375 16610n 0.009375 16612n 0.009625 16810n 0.009625
+ 16812n 0.009875 )
rint int_src int_in 1k

* track and clock through stdcell buffers, one decision every 200 ns
vtrack track_src 0 pulse({vddd} 0 100n 0.2n 0.2n 99.8n 200n)
vclk clk_src 0 pulse(0 {vddd} 100n 0.2n 0.2n 99.8n 200n)
xbtrack track track_src vddd 0 sg13g2_buf_1
xbclk clk clk_src vddd 0 sg13g2_buf_1

* wire estimate
cw_clk clk 0 10f
cw_top_in top_in 0 20f
cw_int_in int_in 0 20f
cw_vhold vhold 0 5f
cw_vref vref 0 5f

* sampler, holding VHOLD and VREF
xsampler vdd 0 int_in top_in track vhold vref sampler

* CNN layer input on VHOLD, stand-in
xcnn vhold 0 cap_cmim w=3.65u l=3.65u

* comparator and its load
xdut vdd_comp 0 vhold vref clk out comparator
xbout dec out vddd 0 sg13g2_buf_1
xlogic logic_in dec vddd 0 sg13g2_inv_1

* The SR latch's start state is a guess for the operating point, not forced: forcing
* state low with .ic made the operating point fail under mismatch at slow. From the
* guess it settles in one of its stable states (state high in the runs that were read),
* never between them, and decision 0 sets it low.
.nodeset v(xdut.state)=0 v(xdut.state_n)={vdd}

* The operating point starts in track, where each boost capacitor's top plate and its
* switch's gate have no DC path: only leakage holds them, and under mismatch at slow the
* solve went to NaN in some samples. They get a guess of the level that they reach in
* track in operation, a VDD above the input. The largest step is 0.5 ns, because one
* sample reached NaN at a hold edge with 1 ns (doc/failures/comp-bench-convergence.rst).
.nodeset v(xsampler.top_h)={0.8+vdd} v(xsampler.gate_h)={0.8+vdd}
.nodeset v(xsampler.top_r)={0.8+vdd} v(xsampler.gate_r)={0.8+vdd}

.control
set num_threads=1
save vdd vddd vhold vref clk out dec vddcomp#branch

* Every measure is sent to /dev/null, because a printed "name = value" would
* become a figure.

* trip point, from the input difference 1 ns before the hold edge, so that
* kickback and pedestal count as offset
tran 20p 17u 0 0.5n
let complete = time[length(time) - 1] gt 16.9e-6
set trip_complete = $&complete
let period = 200e-9
let halfd = v(vddd)[0]/2
let dvin = v(vhold) - v(vref)
let nstep = 80
let k = 0
let found = 0
let flips = 0
let missed = 0
let dvprev = 0
let bitprev = 0
while k < nstep
  let tin = (5 + k)*period + 99e-9
  let tdec = (6 + k)*period - 1e-9
  let dvk = 1
  let outk = -1
  meas tran dvk find dvin at=$&tin > /dev/null
  meas tran outk find v(dec) at=$&tdec > /dev/null
  if dvk ge 1
    let missed = missed + 1
  end
  if outk lt -0.5
    let missed = missed + 1
  end
  let bit = outk gt halfd
  if k gt 0
    if bit ne bitprev
      let flips = flips + 1
    end
    if bit gt bitprev
      if found eq 0
        let found = 1
        let trip = (dvprev + dvk)/2
        let tripstair = -10e-3 + 0.25e-3*k
      end
    end
  end
  let bitprev = bit
  let dvprev = dvk
  let k = k + 1
end
if complete
  if found eq 1
    if flips + missed eq 1
      * Round to 1 uV. The step is 0.25 mV, and a residue such as 1e-5 mV would
      * read as a figure missing its unit prefix.
      let offset = floor(trip*1e6 + 0.5)/1e3
      echo "offset_mv = $&offset"
    end
  end
end

* supply current at one decision per 1.5 us, taken from decision 1: +1 mV after -20 mV,
* a small input as in a calibration. Its output flips from the low that decision 0 left
* wherever the offset is under 1 mV, as in the nominal runs. Decision 0 would depend on
* the latch's start state, and decision 4 (-500 mV) leaves one input device off and
* draws less.
let qcyc = 1
let iidle = 1
meas tran qcyc integ i(vddcomp) from=250n to=450n > /dev/null
meas tran iidle avg i(vddcomp) from=255n to=295n > /dev/null
if complete
  if qcyc lt 0
    if iidle lt 1e-3
      let idd = -(qcyc + iidle*(1.5e-6 - period))/1.5e-6*1e6
      echo "idd_ua = $&idd"
    end
  end
end

* decision time and wide inputs, with the staircase moved onto the trip point
* skipped when the search stopped early
if $trip_complete
  set trip_found = $&found
  if found eq 1
    alter vshift dc = $&tripstair
  end
  tran 20p 1u 0 0.5n
  let half = v(vdd)[0]/2
  let halfd = v(vddd)[0]/2
  let tup = -1
  let tdown = -1
  meas tran tup trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=300n > /dev/null
  meas tran tdown trig v(clk) val=$&half rise=3 targ v(out) val=$&half fall=1 td=500n > /dev/null
  let expect = vector(5)*0
  let expect[1] = 1
  let expect[3] = 1
  let wrong = 0
  let checked = 0
  let k = 0
  while k < 5
    let tdec = (k + 1)*200e-9 - 1e-9
    let outk = -1
    meas tran outk find v(dec) at=$&tdec > /dev/null
    if outk gt -0.5
      let checked = checked + 1
      let bit = outk gt halfd
      if bit ne expect[k]
        let wrong = wrong + 1
      end
    end
    let k = k + 1
  end
  if checked eq 5
    echo "wrong_decisions = $&wrong"
    if $trip_found eq 1
      if wrong eq 0
        if tup gt 0
          if tdown gt 0
            let tdecide = (tup gt tdown ? tup : tdown)*1e9
            echo "t_decide_ns = $&tdecide"
          end
        end
      end
    end
  end
end
.endc
.end
