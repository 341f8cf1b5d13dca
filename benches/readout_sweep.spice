karis lane readout sweep with the line held at VY
.param vy=0.56

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vvrh vrh 0 1.5
vvrl vrl 0 1.1

* LANE
* The node is forced by a source, so both level switches stay open.
vnode pd 0 1.3
vline line 0 {vy}
vrsth rsth_n 0 {vdd}
vrstl rstl_n 0 {vdd}
vsel sel 0 {vdd}
vwide wide 0 0
xdut vdd 0 pd vrh vrl line rsth_n rstl_n sel wide karis_lane

.control
save i(vline) v(line) v(pd) v(xdut.drain)
dc vnode 1.1 1.5 0.004

* CURRENT AND GM
let current = -i(vline)
let points = length(current)
let last = points - 1
let i_rst = current[last]
let i_ref = current[0]
let gm = deriv(current)
let gm_top = gm[last]
let gm_bottom = gm[0]
let gm_ratio = gm_top / gm_bottom
let select_drop = v(line)[last] - v(xdut.drain)[last]

* INL LEFT BY THE RATIO
* Points 5 to 95 of the 4 mV grid are 5% to 95% of the swing.
let output = (i_rst - current) / (i_rst - i_ref)
let ratio = (1.5 - v(pd)) / 0.4
let x = ratio[5,95]
let y = output[5,95]
let x_mean = mean(x)
let y_mean = mean(y)
let slope = mean((x - x_mean) * (y - y_mean)) / mean((x - x_mean) * (x - x_mean))
let offset = y_mean - slope * x_mean
let inl = 100 * vecmax(abs(y - offset - slope * x))

* FIGURES
let i_rst_ua = 1e6 * i_rst
let i_ref_ua = 1e6 * i_ref
let select_drop_mv = 1e3 * select_drop
echo "i_rst_ua = $&i_rst_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "gm_ratio = $&gm_ratio"
echo "select_drop_mv = $&select_drop_mv"
echo "inl_pct = $&inl"
.endc
.end
