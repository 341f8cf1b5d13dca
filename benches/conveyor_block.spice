conveyor X error and Z copy over the line current range, drawn conveyor alone
vdd vdd 0 {vdd}

* Y FROM A READOUT REPLICA
* M7 and M8 of karis_bias on a 1.5 V VRH, so Y follows the corner as in the channel.
vrh vrh 0 1.5
xmy1 vdd vrh vy 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1
xmy2 vy vrh 0 0 sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1
xcy vy 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* IBC SOURCE
* The output stage of karis_bias (M4 to M6, R1, M11 and M12) on 2.5 uA references,
* so IBC has the bias block's output impedance and compliance.
ipg pg 0 2.5u
xmpr pr pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xmpg pg pc pr vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
ipc pc 0 2.5u
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xrpc pc pb 0 sky130_fd_pr__res_high_po W=0.35 L=100 mult=1
xmcs sibc pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xmcc ibc_src pc sibc vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vibc ibc_src ibc 0

* LINE AND Z LOAD
* The bench sink stands for the selected lane's readout, held at {il} for the operating
* points and stepped between the ends of the range in 20 ns for the transient. XS and DS
* are tied as in the channel, and Z goes into a memory input held at 0.6 or 0.9 V, the
* ends of what IN takes while a cell samples.
iline x 0 dc {il} pwl(0 100u 1u 100u 1.02u 260u 3u 260u 3.02u 100u)
xline x 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vz z 0 0.8

xdut vdd 0 x vy z ibc x d d karis_conveyor

* WORKING POINT
* Taken from a tt operating point with 200 uA on the line.
.nodeset v(vy)=0.54 v(ibc)=0.99 v(xdut.bn)=0.58 v(xdut.pt)=1.13 v(xdut.tp)=1.20
.nodeset v(xdut.c6)=0.46 v(xdut.c7)=0.46 v(xdut.a1)=1.24 v(xdut.gc)=1.13 v(x)=0.54
.nodeset v(xdut.t2)=0.31 v(xdut.a2)=1.15 v(xdut.gp)=1.06 v(d)=0.99

.param il=200u

.control
set x_error = 0
set x_low = 10
set x_high = -10
set z_low = 10
set z_high = -10

foreach level 0.6 0.9
foreach il 100u 140u 180u 220u 260u
  alterparam il = $il
  reset
  alter vz dc = $level
  op

* OPERATING POINT CHECK
* A false operating point shows as X away from Y or a starved IBC, and gives no figures.
  let ibc_error = abs(i(vibc) - 10e-6) / 10e-6
  let x_off = abs(v(x) - v(vy))
  if ibc_error > 0.2
    echo "operating point check failed at $il: IBC $&i(vibc)"
    quit 1
  end
  if x_off > 0.05
    echo "operating point check failed at $il: X $&v(x), Y $&v(vy)"
    quit 1
  end

  let error = 1000 * (v(x) - v(vy))
  let worst = max(abs(error), $x_error)
  set x_error = $&worst
  let level = v(x)
  let worst = min(level, $x_low)
  set x_low = $&worst
  let worst = max(level, $x_high)
  set x_high = $&worst
  let ratio = i(vz) / $il
  let worst = min(ratio, $z_low)
  set z_low = $&worst
  let worst = max(ratio, $z_high)
  set z_high = $&worst
  echo "line $il, IN $level V: X - Y $&error mV, Z/X $&ratio"
  destroy all
end
end

* LINE STEPS
alterparam il = 100u
reset
alter vz dc = 0.8
tran 2n 5u
let excursion = abs(v(x) - v(vy))
let x_step = 1000 * vecmax(excursion)
set x_step_mv = $&x_step
destroy all

* FIGURES
let x_move = 1000 * ($x_high - $x_low)
let z_spread = 100 * ($z_high - $z_low) / 0.1
echo "x_error_mv = $x_error"
echo "x_move_mv = $&x_move"
echo "z_ratio_min = $z_low"
echo "z_ratio_max = $z_high"
echo "z_ratio_spread_pct = $&z_spread"
echo "x_step_mv = $x_step_mv"
.endc
.end
