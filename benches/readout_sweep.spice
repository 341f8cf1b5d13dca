karis lane readout sweep with the line held by the conveyor at the replica's VY

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vvrh vrh 0 1.5
vvrl vrl 0 1.1
IREF 0 iref 10u
RREF iref 0 1meg

* BIAS AND CONVEYOR
* The line sits where the conveyor holds it, at the VY that the bias replica sets for this
* corner. vline senses the line current.
xbias vdd 0 iref vrh vy unit fs ibc ibm ibd karis_bias
xconveyor vdd 0 x vy z ibc x d d karis_conveyor
vline x line 0
vunit unit 0 0.6
vfs fs 0 0.6
vibm ibm 0 0.8
vibd ibd 0 0.8
vz z 0 0.8

* LANE
* The node is forced by a source, so both level switches stay open.
vnode pd 0 1.3
vrsth rsth_n 0 {vdd}
vrstl rstl_n 0 {vdd}
vsel sel 0 {vdd}
vwide wide 0 0
xdut vdd 0 pd vrh vrl line rsth_n rstl_n sel wide karis_lane

* KNEE PROBE
* A copy of XMREAD (1 um by 0.15 um) that the control block sets to the readout's gate and
* drain voltages, so V_DSAT is read from a schematic device also when the lane is extracted.
vknee knee_drain 0 0.5
XKNEE knee_drain pd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* WORKING POINT
* Taken from a tt operating point with 200 uA on the line.
.nodeset v(iref)=0.50 v(xbias.pg)=0.67 v(xbias.pc)=0.44 v(xbias.pb)=0.67 v(xbias.pr)=1.56 v(vy)=0.54
.nodeset v(xconveyor.bn)=0.58 v(ibc)=0.99 v(xconveyor.pt)=1.13 v(xconveyor.tp)=1.20
.nodeset v(xconveyor.c6)=0.46 v(xconveyor.c7)=0.46 v(xconveyor.a1)=1.24 v(xconveyor.gc)=1.13
.nodeset v(x)=0.54 v(xconveyor.t2)=0.31 v(xconveyor.a2)=1.15 v(xconveyor.gp)=1.06 v(d)=0.99

.control
save i(vline) i(vunit) v(line) v(vy) v(pd) v(xdut.drain)

* KNEE AT THE TOP OF THE SWING
* The node is set 7 mV above VRH, which covers the reset pedestal (6.5 mV at worst before
* the release step was cancelled). The readout must keep its V_DS there above its V_DSAT.
alter vnode dc = 1.507
op
let line_ua = 1e6 * i(vline)
let unit_error = abs(i(vunit) - 10e-6) / 10e-6
let x_off = abs(v(line) - v(vy)) / v(vy)
if unit_error > 0.1
  echo "operating point check failed: UNIT $&i(vunit)"
  quit 1
end
if x_off > 0.1
  echo "operating point check failed: line $&v(line), VY $&v(vy)"
  quit 1
end
if line_ua < 50
  echo "operating point check failed: readout current $&line_ua uA at the top of the swing"
  quit 1
end
let vy_level = v(vy)
let drain_level = v(xdut.drain)
set vy_v = $&vy_level
set drain_v = $&drain_level
destroy all
alter vknee dc = $drain_v
op
let knee = @m.xknee.msky130_fd_pr__nfet_01v8[vdsat]
let knee_margin = 1e3 * ($drain_v - knee)
set knee_v = $&knee
set knee_margin_mv = $&knee_margin
destroy all

* SWEEP OVER THE SWING
dc vnode 1.1 1.5 0.004

* CURRENT AND GM
let current = i(vline)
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
echo "vy_v = $vy_v"
echo "drain_v = $drain_v"
echo "knee_v = $knee_v"
echo "knee_margin_mv = $knee_margin_mv"
echo "i_rst_ua = $&i_rst_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "gm_ratio = $&gm_ratio"
echo "select_drop_mv = $&select_drop_mv"
echo "inl_pct = $&inl"
.endc
.end
