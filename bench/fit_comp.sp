cedmaccolumn fit: comparator trip point and decision time behind the sampler

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* VTOP and the input through 1 kOhm in place of the references and the integrator
* Decision 0 is -20 mV, decision 1 is +1 mV, and decisions 2 to 13 climb from -1.375 mV to
* +1.375 mV in steps of 0.25 mV. No step lands on zero, where the nominal circuit is
* exactly balanced and would stay metastable.
vtop top_src 0 0.8
rtop top_src top_in 1k
vint int_src stair 0.8
vstair stair 0 pwl(0n -0.02 210n -0.02 212n 0.001 410n 0.001
+ 412n -0.001375 610n -0.001375 612n -0.001125 810n -0.001125 812n -0.000875 1010n -0.000875
+ 1012n -0.000625 1210n -0.000625 1212n -0.000375 1410n -0.000375 1412n -0.000125 1610n -0.000125
+ 1612n 0.000125 1810n 0.000125 1812n 0.000375 2010n 0.000375 2012n 0.000625 2210n 0.000625
+ 2212n 0.000875 2410n 0.000875 2412n 0.001125 2610n 0.001125 2612n 0.001375)
rint int_src int_in 1k

* track and clock through stdcell buffers, one decision every 200 ns, clocked as TRACK falls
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

* sampler in front, the next layer on VHOLD, the comparator and its load
xsampler vdd 0 int_in top_in track vhold vref sampler
xcnn vhold 0 cap_cmim w=3.65u l=3.65u
xdut vdd 0 vhold vref clk out comparator
xbout dec out vddd 0 sg13g2_buf_1
xlogic logic_in dec vddd 0 sg13g2_inv_1

* Operating-point guesses of the comparator bench: the SR latch's start state, and the boost
* nodes at the level that they reach in track.
.nodeset v(xdut.state)=0 v(xdut.state_n)={vdd}
.nodeset v(xsampler.top_h)={0.8+vdd} v(xsampler.gate_h)={0.8+vdd}
.nodeset v(xsampler.top_r)={0.8+vdd} v(xsampler.gate_r)={0.8+vdd}

.control
set num_threads=1
save vdd vddd vhold vref clk out dec
tran 20p 2.8u 0 0.5n

* held difference 1 ns before each hold edge, so that kickback and pedestal count as offset,
* and the decision just before the next one; tools/model_fit.py finds the trip point
let held = v(vhold) - v(vref)
let high = v(vddd)[0]
echo vddd = $&high
let k = 2
while k < 14
  let t_in = k*200n + 99n
  let t_decision = (k + 1)*200n - 1n
  let value = 1
  meas tran value find held at=$&t_in
  echo comp_input_$&k = $&value
  let value = -1
  meas tran value find v(dec) at=$&t_decision
  echo comp_decision_$&k = $&value
  let k = k + 1
end

* decision time of +1 mV after -20 mV, from the clock to the latch output
let half = v(vdd)[0]/2
let value = -1
meas tran value trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=300n
echo comp_delay = $&value
.endc
.end
