cedmaccolumn integrator noise: small-signal noise in the integrate and reset phases, and an estimate of one read

* Window: integration for 1 us. The flip stores COL once per frame and the read subtracts
* it, so noise below about 1/(2 pi 1 us) cancels. Every total is taken from 158.5 kHz up,
* where a 20-point decade also lands on 1 MHz for the densities.
.csparam f_low=158.49k
.csparam f_high=10g
.csparam level=0.55
* nominal hold and reference capacitances with their loads (CNN input on VHOLD), for kT/C
.param chold=0.41p cref=0.41p

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* references through their source resistance
vvcol vcol_src 0 dc 0.35 ac 0
rvcol vcol_src vcol 1k
vvcolp vcolp_src 0 0.35
rvcolp vcolp_src vcolp 1k
vvtop vtop_src 0 dc 0.8 ac 0
rvtop vtop_src vtop 1k
vvrst vrst_src 0 {vdd-0.50}
rvrst vrst_src vrst 1k

* bias current from a PMOS mirror
ibias_ref bias_gate 0 1u
xbias_diode bias_gate bias_gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_out ibias bias_gate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* static phase controls
vpre pre_src 0 0
vrst rst_src 0 0
vflip flip_src 0 {vddd}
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
* wire estimate
cw_col col 0 50f

* next stages: the sampler tracking, the idle comparator and the next layer's input
xsampler vdd 0 vint vtop track hold vref sampler
xcomparator vdd 0 hold vref low over comparator
cload_hold hold 0 20f

* Cf leaves COL without a DC path while integrating, so a 1 GH inductor with an offset
* source holds VINT at the chosen level at DC and is open across the noise band.
vshift vint shift_mid 0
lshift shift_mid col 1e9

* kT/C references at the circuit temperature: a resistor's noise on a capacitor
* integrates to kT/C whatever the resistor's value.
rkt_hold kt_hold 0 1k
ckt_hold kt_hold 0 {chold}
rkt_ref kt_ref 0 1k
ckt_ref kt_ref 0 {cref}

* VINT at the top of its swing needs more Newton iterations before gmin stepping
.option itl1=400
* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1
op
let high = v(vddd)
set op_plot = $curplot
setplot const
let logic_high = {$op_plot}.high

* integrate phase, VINT held at mid-swing
let shift = level - 0.35
alter vshift dc = $&shift
alter vrst dc = 0
alter vflip dc = $&logic_high

* OTA and the loop's own switches, output at VINT, and its density referred to VCOL (the
* OTA's input, opposite COL). Integrated, the input-referred noise only grows past the
* loop's bandwidth, so only its density is kept.
noise v(vint) vvcol dec 20 $&f_low $&f_high
set total_plot = $curplot
setplot previous
let vint_density = onoise_spectrum[16]
let col_density = inoise_spectrum[16]
set density_plot = $curplot
setplot const
let ota_out = {$total_plot}.onoise_total
let vint_density = {$density_plot}.vint_density
let col_density = {$density_plot}.col_density

* Reset phase, the OTA in unity gain with plate B on VTOP. RST opening freezes the charge
* on Cf, so the noise across Cf is what the flip leaves on VINT.
alter vshift dc = 0
alter vrst dc = $&logic_high
alter vflip dc = 0
noise v(xdut.plate,col) vvtop dec 20 $&f_low $&f_high
set total_plot = $curplot
setplot const
let reset_out = {$total_plot}.onoise_total

* kT/C references, over every frequency
noise v(kt_hold) vvcol dec 10 1 1t
set total_plot = $curplot
setplot const
let kt_hold = {$total_plot}.onoise_total
noise v(kt_ref) vvcol dec 10 1 1t
set total_plot = $curplot
setplot const
let kt_ref = {$total_plot}.onoise_total

* figures in uV and mV rms, and nV/rtHz
let vint_nv = vint_density*1e9
let col_nv = col_density*1e9
let ota_out_uv = ota_out*1e6
let reset_uv = reset_out*1e6
let kt_hold_uv = kt_hold*1e6
let kt_ref_uv = kt_ref*1e6
* The bootstrapped switches have no boost at an operating point, so the sampler cannot be
* run through .noise. Its two kT/C terms are added as computed, and the OTA's noise at VINT
* is taken whole, as if the switch passed all of it.
let read_mv = sqrt(ota_out^2 + reset_out^2 + kt_hold^2 + kt_ref^2)*1e3
let read_pct = read_mv/500*100
echo "vint_density_nv = $&vint_nv"
echo "col_density_nv = $&col_nv"
echo "ota_out_uv = $&ota_out_uv"
echo "cf_reset_uv = $&reset_uv"
echo "kt_hold_uv = $&kt_hold_uv"
echo "kt_ref_uv = $&kt_ref_uv"
echo "read_mv = $&read_mv"
echo "read_pct = $&read_pct"
.endc
.end
