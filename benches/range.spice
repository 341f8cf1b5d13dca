KARIS lane full-scale charge on both ranges, through the real reset and release
.param vy=0.56 inarrow=0.3u iwide=1.2u itest=1.33u
.csparam inarrow={inarrow} iwide={iwide} itest={itest}

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vhigh high 0 1.5
rhigh high vrh 20
chigh vrh 0 100n
vlow low 0 1.1
rlow low vrl 20
clow vrl 0 100n
vline line 0 {vy}

* CONTROLS
* Reset releases at 500 ns, as the sequencer's buffer would drive it.
vreset reset_src 0 pwl(0 0 500n 0 500.2n {vdd})
rreset reset_src rsth_n 200
crsth rsth_n 0 20f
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
xnarrow vdd 0 pdn vrh vrl line rsth_n rstl_n sel narrow karis_lane
cpdw pdw 0 0.2p
ipdw pdw 0 {iwide}
xwide vdd 0 pdw vrh vrl line rsth_n rstl_n sel wide karis_lane

* LANES AT ZERO INPUT
cpdz pdz 0 0.2p
xzero vdd 0 pdz vrh vrl line rsth_n rstl_n sel narrow karis_lane
cpdzw pdzw 0 0.2p
xzerow vdd 0 pdzw vrh vrl line rsth_n rstl_n sel wide karis_lane

* SWITCH RESISTANCES
* Each lane holds its level switch on with 1.33 uA through it.
vrh_src rh_src 0 1.5
rrh rh_src vrh_test 20
crh vrh_test 0 100n
von on 0 0
voff off 0 {vdd}
cpdh pdh 0 0.2p
ipdh pdh 0 {itest}
xhigh vdd 0 pdh vrh_test vrl line on off sel narrow karis_lane
cpdl pdl 0 0.2p
ipdl pdl 0 {itest}
xlow vdd 0 pdl vrh_test vrl line off on sel narrow karis_lane

.control
save v(pdn) v(pdw) v(pdz) v(pdzw) v(pdh) v(vrh_test) v(pdl) v(vrl) v(rsth_n)
tran 0.5n 3.5u

* RELEASE
* The node is read with the switch on, just before the release, and again 50 ns after it.
meas tran release when v(rsth_n)=0.9 rise=1
let before = release - 5n
let after = release + 50n
meas tran zero_before find v(pdz) at=$&before
meas tran zero_after find v(pdz) at=$&after
meas tran zero_wide_before find v(pdzw) at=$&before
meas tran zero_wide_after find v(pdzw) at=$&after
let release_step_mv = 1e3 * (zero_after - zero_before)
let release_step_wide_mv = 1e3 * (zero_wide_after - zero_wide_before)
let release_step_max_mv = max(abs(release_step_mv), abs(release_step_wide_mv))

* FULL-SCALE CHARGE
* Full scale is the charge from the release to the reference level, so the release
* step is part of it, as it is in the channel.
meas tran narrow_reset find v(pdn) at=$&before
meas tran wide_reset find v(pdw) at=$&before
meas tran narrow_bottom when v(pdn)=1.1 fall=1
meas tran wide_bottom when v(pdw)=1.1 fall=1
meas tran wide_over when v(pdw)=1.0 fall=1
meas tran wide_min min v(pdw) from=3u to=3.5u
let q_narrow = inarrow * (narrow_bottom - release)
let q_wide = iwide * (wide_bottom - release)
let fs_ratio = q_wide / q_narrow

* OVER-RANGE
* Charge per volt from 1.1 V to 1.0 V over that of the swing, so 125% of full scale.
* A switch that clips the node shows as a ratio below 1.
let overrange_ratio = ((wide_over - wide_bottom) / 0.1) / ((wide_bottom - release) / 0.4)

* LEVEL SWITCHES
let high_drops = v(vrh_test) - v(pdh)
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
echo "release_step_mv = $&release_step_mv"
echo "release_step_wide_mv = $&release_step_wide_mv"
echo "release_step_max_mv = $&release_step_max_mv"
echo "overrange_ratio = $&overrange_ratio"
echo "overrange_min_v = $&wide_min"
echo "r_rst_ohm = $&r_rst_ohm"
echo "r_ref_ohm = $&r_ref_ohm"
echo "drop_diff_mv = $&drop_diff_mv"
.endc
.end
