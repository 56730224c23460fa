cedmaccolumn integrator: loop gain in the reset and integrate phases, small-step response and cascode booster

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* references through their source resistance
* VCOL steps by 2 mV at 20 ns for the small-step response; the AC cases see 0.35 V
vvcol vcol_src 0 dc 0.35 pwl(0 0.35 20n 0.35 20.1n 0.352)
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

* static phase controls, set in the control block
vpre pre_src 0 0
vrst rst_src 0 0
vflip flip_src 0 0
vtrack track_src 0 {vddd}
vlow low_src 0 0
xbuf_pre pre pre_src vddd 0 sg13g2_buf_1
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_flip flip flip_src vddd 0 sg13g2_buf_1
xbuf_track track track_src vddd 0 sg13g2_buf_1
xbuf_low low low_src vddd 0 sg13g2_buf_1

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

* next stages: the sampler, tracking in both phases here, the idle comparator and the next layer
xsampler vdd 0 vint vtop track hold vref sampler
xcomparator vdd 0 hold vref low over comparator
cload_hold hold 0 20f

* Test elements. Cf leaves COL without a DC path while integrating, so a 1 GH inductor with
* an offset source holds VINT at the chosen level at DC and is open above 10 Hz. The loop
* cannot be cut inside the cell, so it is measured from two AC current injections, one
* into COL (the OTA input) and one into VINT (its output). The return ratio follows from
* the four node responses and does not disturb the operating point.
vshift vint shift_mid 0
lshift shift_mid col 1e9
icol_inj 0 col dc 0 ac 0
ivint_inj 0 vint dc 0 ac 0

* The cascode booster drives the right cascode's gate so that its source, fold_right, follows
* fold_ref. A current into fold_ref moves the booster's reference alone, and the booster's loop
* gain follows from the closed-loop transfer h = v(fold_right)/v(fold_ref) as h/(1 - h).
iref_inj 0 xdut.fold_ref dc 0 ac 0

* With VINT held near the top of its swing at 1.08 V, Newton needs more than the default
* 100 iterations before gmin stepping takes over, and the stepping fails.
.option itl1=400

* KLU in place of the default sparse solver. In the small-step transient the 1 GH inductor
* puts L/dt of about 1e20 in the matrix, and with the sparse solver's pivoting the step at
* the top of the swing crawled at tt and stopped on 'timestep too small' at fast. KLU gives
* the same loop figures (doc/simulator-settings.rst); this deck runs no .noise.
.option klu

.control
set num_threads=1
save v(col) v(vint) v(vddd) v(xdut.fold_ref) v(xdut.fold_right)
op
let high = v(vddd)
set op_plot = $curplot
setplot const
let logic_high = {$op_plot}.high

let ok = 1
let pm_reset = 1e9
let pm_int = 1e9
let pm_boost = 1e9
let ugf_reset = 1e9
let ugf_int = 1e9
let ugf_boost = 1e9
let a0 = 1e9
let worst_level = 0
let levels = vector(4)
let levels[0] = 0.30
let levels[1] = 0.55
let levels[2] = 0.80
let levels[3] = 0.85

* Case 0 is the reset phase (cycle 1), cases 1 to 4 integrate with VINT at four levels and
* cases 5 to 8 take the booster's loop at the same levels. The sweep has 40 points a decade
* from 100 Hz, so point 40 is the 1 kHz gain.
let case = 0
while case < 9
  alter icol_inj acmag = 0
  alter ivint_inj acmag = 0
  alter iref_inj acmag = 0
  if case = 0
    alter vrst dc = $&logic_high
    alter vflip dc = 0
    alter vshift dc = 0
  else
    let level = levels[(case - 1) % 4]
    alter vrst dc = 0
    alter vflip dc = $&logic_high
    let shift = level - 0.35
    alter vshift dc = $&shift
  end

  if case < 5
    alter icol_inj acmag = 1
    ac dec 40 100 3g
    let z_col = v(col)
    let w_col = v(vint)
    set first = $curplot
    alter icol_inj acmag = 0
    alter ivint_inj acmag = 1
    ac dec 40 100 3g
    let z_vint = v(vint)
    let w_vint = v(col)
    let ratio = (w_vint - {$first}.w_col)*w_vint/({$first}.z_col*z_vint - {$first}.w_col*w_vint)
    let loop_gain = ratio/(1 - ratio)
  else
    alter iref_inj acmag = 1
    ac dec 40 100 3g
    let follow = v(xdut.fold_right)/v(xdut.fold_ref)
    let loop_gain = follow/(1 - follow)
  end
  let loop_db = db(loop_gain)
  let loop_deg = 180/pi*cph(loop_gain)
  wrdata loop_case$&case loop_db loop_deg
  let ugf = 0
  let phase = 1e9
  let low = loop_db[40]
  let frequency_log = log10(real(frequency))
  let index = 1
  while index < length(loop_db)
    if loop_db[index] < 0
      let fraction = loop_db[index - 1]/(loop_db[index - 1] - loop_db[index])
      let ugf = 10^(frequency_log[index - 1] + fraction*(frequency_log[index] - frequency_log[index - 1]))
      let phase = loop_deg[index - 1] + fraction*(loop_deg[index] - loop_deg[index - 1])
      break
    end
    let index = index + 1
  end
  set second = $curplot

  setplot const
  let ugf = {$second}.ugf
  let phase = {$second}.phase
  let low = {$second}.low
  if ugf = 0
    let ok = 0
  end
  let pm = 180 + phase
  if case = 0
    let pm_reset = pm
    let ugf_reset = ugf
  end
  if case > 0 & case < 5
    if pm < pm_int
      let pm_int = pm
      let worst_level = levels[case - 1]
    end
    if ugf < ugf_int
      let ugf_int = ugf
    end
    if low < a0
      let a0 = low
    end
  end
  if case > 4
    if pm < pm_boost
      let pm_boost = pm
    end
    if ugf < ugf_boost
      let ugf_boost = ugf
    end
  end
  if case = 0
    if low < a0
      let a0 = low
    end
  end
  let case = case + 1
end

* Small-step response at the level of the worst phase margin: VCOL steps by 2 mV, so VINT
* steps by 2 mV times 1/beta. The overshoot is taken against VINT 100 ns after the step.
alter icol_inj acmag = 0
alter ivint_inj acmag = 0
alter iref_inj acmag = 0
alter vrst dc = 0
alter vflip dc = $&logic_high
let shift = worst_level - 0.35
alter vshift dc = $&shift
tran 0.02n 130n 0 0.02n
let before = -1
let after = -1
let peak = -1
meas tran before find v(vint) at=19n > /dev/null
meas tran after find v(vint) at=120n > /dev/null
meas tran peak max v(vint) from=20n to=120n > /dev/null
set step_plot = $curplot
setplot const
let step_rise = {$step_plot}.after - {$step_plot}.before
let step_over = {$step_plot}.peak - {$step_plot}.after
if step_rise < 1m
  let ok = 0
end

if ok = 1
  let pm_min = pm_int
  if pm_reset < pm_int
    let pm_min = pm_reset
  end
  let ugf_reset_mhz = ugf_reset/1e6
  let ugf_int_mhz = ugf_int/1e6
  let ugf_boost_mhz = ugf_boost/1e6
  let overshoot = 100*step_over/step_rise
  let step_mv = 1000*step_rise
  echo "pm_reset_deg = $&pm_reset"
  echo "pm_int_deg = $&pm_int"
  echo "pm_min_deg = $&pm_min"
  echo "ugf_reset_mhz = $&ugf_reset_mhz"
  echo "ugf_int_mhz = $&ugf_int_mhz"
  echo "a0_db = $&a0"
  echo "step_level_v = $&worst_level"
  echo "step_mv = $&step_mv"
  echo "step_overshoot_pct = $&overshoot"
  echo "pm_booster_deg = $&pm_boost"
  echo "ugf_booster_mhz = $&ugf_boost_mhz"
end
.endc
.end
