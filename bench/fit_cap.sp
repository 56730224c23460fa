cedmaccolumn fit: one cap_cmim unit of the integrator's Cf array, alone

* plates at VCOL and at the middle of the output swing, 1 MHz
vplate top 0 dc 0.35 ac 1
vbottom bottom 0 0.55
xunit top bottom cap_cmim w=20.92u l=20.92u

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = abs(imag(i(vplate)))/(2*pi*real(frequency))
echo cf_unit = $&unit
.endc
.end
