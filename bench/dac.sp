trim DAC transfer over all 64 codes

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
let icode = vector(64)
let code = 0
while code < 64
  let bits = code
  let k = 0
  while k < 6
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let level = bit*high
    if k = 0
      alter vb0 dc = $&level
    end
    if k = 1
      alter vb1 dc = $&level
    end
    if k = 2
      alter vb2 dc = $&level
    end
    if k = 3
      alter vb3 dc = $&level
    end
    if k = 4
      alter vb4 dc = $&level
    end
    if k = 5
      alter vb5 dc = $&level
    end
    let k = k + 1
  end
  op
  setplot const
  let icode[code] = op1.i(vmeter)
  destroy op1
  let code = code + 1
end
alter vbh dc = $&high
op
setplot const
let ihalf = op1.i(vmeter) - icode[63]
destroy op1

* unit step and linearity
let lsb = (icode[63] - icode[0])/63
let dnl_max = 0
let inl_max = 0
let code = 1
while code < 64
  let dnl = abs((icode[code] - icode[code-1])/lsb - 1)
  let inl = abs((icode[code] - icode[0])/lsb - code)
  if dnl > dnl_max
    let dnl_max = dnl
  end
  if inl > inl_max
    let inl_max = inl
  end
  let code = code + 1
end
let lsb_na = lsb*1e9
let range_ua = (icode[63] + ihalf - icode[0])*1e6
let half_lsb = ihalf/lsb
let leak_na = icode[0]*1e9
echo "lsb_na = $&lsb_na"
echo "range_ua = $&range_ua"
echo "half_lsb = $&half_lsb"
echo "dnl_max_lsb = $&dnl_max"
echo "inl_max_lsb = $&inl_max"
echo "zero_code_na = $&leak_na"
.endc
.end
