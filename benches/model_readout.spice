KARIS model block run: readout I(V) of each lane and the conveyor's transfer, line held by the conveyor
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param z_level=0.82 step=5m
.csparam step={step}

* SUPPLIES AND LEVELS
vvdd vdd 0 {vdd}
vvrh vrh 0 1.5
vvrl vrl 0 1.1
iref 0 iref 10u
rref iref 0 1meg

* BIAS AND CONVEYOR
* vline senses the line current and vzmeter the Z current, which flows into a source
* at the memory input's level while A tracks. This is the static transfer of the model;
* what Z does at the memories' own input voltages is part of the memory run.
xbias vdd 0 iref vrh vy unit fs ibc ibm ibd karis_bias
xconveyor vdd 0 x vy z ibc x d d karis_conveyor
vline x line 0
vzmeter z z_source 0
vzlevel z_source 0 {z_level}
vunit unit 0 0.6
vfs fs 0 0.6
vibm ibm 0 0.8
vibd ibd 0 0.8

* LANES
* Each node is forced by a source, so both level switches stay open. Only the lane
* under test is selected.
vrsth rsth_n 0 {vdd}
vrstl rstl_n 0 {vdd}
vwide wide 0 0
vnode0 pd0 0 1.3
vnode1 pd1 0 1.3
vnode2 pd2 0 1.3
vnode3 pd3 0 1.3
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
xlane0 vdd 0 pd0 vrh vrl line rsth_n rstl_n sel0 wide karis_lane
xlane1 vdd 0 pd1 vrh vrl line rsth_n rstl_n sel1 wide karis_lane
xlane2 vdd 0 pd2 vrh vrl line rsth_n rstl_n sel2 wide karis_lane
xlane3 vdd 0 pd3 vrh vrl line rsth_n rstl_n sel3 wide karis_lane

* WORKING POINT
* Taken from a tt operating point with 200 uA on the line.
.nodeset v(iref)=0.50 v(xbias.pg)=0.67 v(xbias.pc)=0.44 v(xbias.pb)=0.67 v(xbias.pr)=1.56 v(vy)=0.54
.nodeset v(xconveyor.bn)=0.58 v(ibc)=0.99 v(xconveyor.pt)=1.13 v(xconveyor.tp)=1.20
.nodeset v(xconveyor.c6)=0.46 v(xconveyor.c7)=0.46 v(xconveyor.a1)=1.24 v(xconveyor.gc)=1.13
.nodeset v(x)=0.54 v(xconveyor.t2)=0.31 v(xconveyor.a2)=1.15 v(xconveyor.gp)=1.06 v(d)=0.99

.control
save v(vdd) i(vline) i(vzmeter) i(vunit) v(line) v(vy) v(pd0) v(pd1) v(pd2) v(pd3)

* OPERATING POINT CHECK
* Lane 0 at the top of the swing: UNIT and the line must be where the bias puts them.
alter vnode0 dc = 1.5
op
let unit_error = abs(i(vunit) - 10e-6) / 10e-6
let x_off = abs(v(line) - v(vy)) / v(vy)
let line_ua = 1e6 * i(vline)
if unit_error > 0.1
  echo "model_readout: UNIT carries $&i(vunit), operating point check failed"
  quit 1
end
if x_off > 0.1
  echo "model_readout: line at $&v(line) with VY at $&v(vy), operating point check failed"
  quit 1
end
if line_ua < 50
  echo "model_readout: $&line_ua uA on the line at the top of the swing, operating point check failed"
  quit 1
end
let supply = v(vdd)
let vy_level = v(vy)
set supply_v = "$&supply"
echo "vy $&vy_level" > model_readout.dat

* SWEEP OF EACH LANE
* From 1.0 V, below the lowest node voltage at 115% of full scale, to 1.52 V, above
* the reset level plus its release step.
foreach lane 0 1 2 3
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vnode0 dc = 1.3
  alter vnode1 dc = 1.3
  alter vnode2 dc = 1.3
  alter vnode3 dc = 1.3
  alter vsel$lane dc = $supply_v
  dc vnode$lane 1.0 1.52 $&step
  let node = v(pd$lane)
  let line_current = i(vline)
  let z_current = i(vzmeter)
  let points = length(node)
  let point = 0
  while point < points
    let value = node[point]
    echo "lane{$lane}_v{$&point} $&value" >> model_readout.dat
    let value = line_current[point]
    echo "lane{$lane}_line{$&point} $&value" >> model_readout.dat
    let value = z_current[point]
    echo "lane{$lane}_z{$&point} $&value" >> model_readout.dat
    let point = point + 1
  end
  echo "lane{$lane}_points $&points" >> model_readout.dat
end

.endc
.end
