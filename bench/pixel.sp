cedmaccolumn pixel: product current over the weight and drop plane
.include $ROOT/bench/models/photodiode.spice
.include $ROOT/bench/models/references.spice

* integrator in its reset phase holds COL at VCOL through its own loop
vpre pre_src 0 0
vrst rst_src 0 {vddd}
vflip flip_src 0 0
xbuf_pre pre pre_src vddd 0 sg13g2_buf_1
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_flip flip flip_src vddd 0 sg13g2_buf_1
xintegrator vdd 0 ibias vcol vcolp vtop col vint pre rst flip integrator
cw_col col 0 50f

* pixel selected, reset switch open
vsel sel_src 0 {vddd}
vprstn prstn_src 0 {vddd}
xbuf_sel sel sel_src vddd 0 sg13g2_buf_4
xbuf_prstn prst_n prstn_src vddd 0 sg13g2_buf_4
xpixel vdd 0 pd s col sel prst_n vrst pixel

* weight through a meter, so its current is the pixel's
vweight_meter vdd weight_top 0
nweight weight_top s weight g=1u
.model weight weight

* photodiode held at VRST less the drop, set in the control block
vpd pd_src 0 {vdd/2}
rpd pd_src pd 1k
xpd pd 0 photodiode

.control
set num_threads=1
op
let level = v(vrst)
let supply = v(vdd)
setplot const
let reset_level = op1.level
let supply_level = op1.supply
destroy op1
echo reset_v = $&reset_level
echo supply_v = $&supply_level

* plane: 11 weights from 1 to 6 uS, 11 drops from 0 to 0.25 V
let weights = 1e-6*(1 + 0.5*vector(11))
let drops = 0.025*vector(11)
let nweights = length(weights)
let ndrops = length(drops)

* one point a line: weight, drop as simulated, pixel current
let point = 0
let i = 0
while i < nweights
  let g = weights[i]
  alter nweight g = $&g
  * the drops of one weight as one DC sweep, each point starting from the last
  let top = reset_level
  let bottom = reset_level - drops[ndrops - 1]
  let step = drops[0] - drops[1]
  dc vpd $&top $&bottom $&step
  setplot const
  let swept = length(dc1.v(pd))
  let j = 0
  while j < ndrops
    let current = 1
    let drop = -1
    if swept eq ndrops
      let current = dc1.i(vweight_meter)[j]
      let drop = dc1.v(vrst)[j] - dc1.v(pd)[j]
    end
    echo weight_$&point = $&g
    echo drop_$&point = $&drop
    echo current_$&point = $&current
    let point = point + 1
    let j = j + 1
  end
  destroy dc1
  let i = i + 1
end
.endc
.end
