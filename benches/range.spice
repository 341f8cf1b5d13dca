karis lane full-scale charge on both ranges
.param vy=0.56 inarrow=0.3u iwide=1.2u itest=1.33u
.csparam inarrow={inarrow} iwide={iwide} itest={itest}

* SUPPLIES AND LEVELS
* The reset level sits above the swing here, so the window from 1.5 V to 1.1 V
* lies wholly in free integration whatever the release pedestal.
vvdd vdd 0 {vdd}
vhigh high 0 1.55
rhigh high vrh_high 20
chigh vrh_high 0 100n
vlow low 0 1.1
rlow low vrl 20
clow vrl 0 100n
vline line 0 {vy}

* CONTROLS
vreset reset_src 0 pwl(0 0 500n 0 500.5n {vdd})
rreset reset_src rsth_n 2k
vrstl rstl_src 0 {vdd}
rrstl rstl_src rstl_n 2k
vsel sel_src 0 {vdd}
rsel sel_src sel 2k
vnarrow narrow_src 0 0
rnarrow narrow_src narrow 2k
vwide wide_src 0 {vdd}
rwide wide_src wide 2k

* NARROW AND WIDE LANES
cpdn pdn 0 0.2p
ipdn pdn 0 {inarrow}
xnarrow vdd 0 pdn vrh_high vrl line rsth_n rstl_n sel narrow karis_lane
cpdw pdw 0 0.2p
ipdw pdw 0 {iwide}
xwide vdd 0 pdw vrh_high vrl line rsth_n rstl_n sel wide karis_lane

* SWITCH RESISTANCES
* Each lane holds its level switch on with 1.33 uA through it.
vrh_src rh_src 0 1.5
rrh rh_src vrh 20
crh vrh 0 100n
von on 0 0
voff off 0 {vdd}
cpdh pdh 0 0.2p
ipdh pdh 0 {itest}
xhigh vdd 0 pdh vrh vrl line on off sel narrow karis_lane
cpdl pdl 0 0.2p
ipdl pdl 0 {itest}
xlow vdd 0 pdl vrh vrl line off on sel narrow karis_lane

.control
save v(pdn) v(pdw) v(pdh) v(vrh) v(pdl) v(vrl)
tran 1n 3.5u

* FULL-SCALE CHARGE
meas tran narrow_top when v(pdn)=1.5 fall=1
meas tran narrow_bottom when v(pdn)=1.1 fall=1
meas tran wide_top when v(pdw)=1.5 fall=1
meas tran wide_bottom when v(pdw)=1.1 fall=1
meas tran wide_over when v(pdw)=1.0 fall=1
meas tran wide_min min v(pdw) from=3u to=3.5u
let q_narrow = inarrow * (narrow_bottom - narrow_top)
let q_wide = iwide * (wide_bottom - wide_top)
let fs_ratio = q_wide / q_narrow

* OVER-RANGE
* Charge per volt from 1.1 V to 1.0 V over that of the swing, so 125% of full scale.
* A switch that clips the node shows as a ratio below 1.
let overrange_ratio = ((wide_over - wide_bottom) / 0.1) / ((wide_bottom - wide_top) / 0.4)

* LEVEL SWITCHES
let high_drops = v(vrh) - v(pdh)
let low_drops = v(vrl) - v(pdl)
let final = length(high_drops) - 1
let high_drop = high_drops[final]
let low_drop = low_drops[final]
let r_rst_ohm = high_drop / itest
let r_ref_ohm = low_drop / itest
let drop_diff_mv = 1e3 * abs(high_drop - low_drop)

* FIGURES
let q_narrow_pc = 1e12 * q_narrow
let q_wide_pc = 1e12 * q_wide
echo "fs_ratio = $&fs_ratio"
echo "q_narrow_pc = $&q_narrow_pc"
echo "q_wide_pc = $&q_wide_pc"
echo "overrange_ratio = $&overrange_ratio"
echo "overrange_min_v = $&wide_min"
echo "r_rst_ohm = $&r_rst_ohm"
echo "r_ref_ohm = $&r_ref_ohm"
echo "drop_diff_mv = $&drop_diff_mv"
.endc
.end
