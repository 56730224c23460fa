cedmaccolumn fit: trim DAC current at every code and of the half-LSB sink

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrstsrc vrstsrc 0 {vdd-0.50}
rrst vrstsrc vrst 1k

* column held at VCOL through the reference source resistance
vcol vcolsrc 0 0.35
rcol vcolsrc colm 1k
vmeter colm col 0

* code inputs through stdcell buffers
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
vb4 d4 0 0
vb5 d5 0 0
vbh dh 0 0
xbuf0 b0 d0 vddd 0 sg13g2_buf_1
xbuf1 b1 d1 vddd 0 sg13g2_buf_1
xbuf2 b2 d2 vddd 0 sg13g2_buf_1
xbuf3 b3 d3 vddd 0 sg13g2_buf_1
xbuf4 b4 d4 vddd 0 sg13g2_buf_1
xbuf5 b5 d5 vddd 0 sg13g2_buf_1
xbufh half dh vddd 0 sg13g2_buf_1

xdut vdd 0 vrst col half b0 b1 b2 b3 b4 b5 trimdac

.control
set num_threads=1
op
let high = v(vddd)
setplot const
let high = op1.high
destroy op1

* every code with the half-LSB sink off, then code 63 with it on
let code = 0
while code < 65
  let bits = code
  if code = 64
    let bits = 63
    alter vbh dc = $&high
  end
  let level = high*(bits - 2*floor(bits/2))
  alter vb0 dc = $&level
  let bits = floor(bits/2)
  let level = high*(bits - 2*floor(bits/2))
  alter vb1 dc = $&level
  let bits = floor(bits/2)
  let level = high*(bits - 2*floor(bits/2))
  alter vb2 dc = $&level
  let bits = floor(bits/2)
  let level = high*(bits - 2*floor(bits/2))
  alter vb3 dc = $&level
  let bits = floor(bits/2)
  let level = high*(bits - 2*floor(bits/2))
  alter vb4 dc = $&level
  let bits = floor(bits/2)
  let level = high*(bits - 2*floor(bits/2))
  alter vb5 dc = $&level
  let current = 1
  op
  setplot const
  let current = op1.i(vmeter)
  destroy op1
  if code = 64
    echo dac_half = $&current
  else
    echo dac_code_$&code = $&current
  end
  let code = code + 1
end
.endc
.end
