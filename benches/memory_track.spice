memory tracking lag, terminal margin and droop

* Tight tolerances, since the lag is read from differences of a few tens of nA.
.option reltol=1e-4

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsrc src 0 {vdd}
ibm src ibm 10u
rbm src ibm 1meg

* CONVEYOR Z OUTPUT MODEL
* Each stored difference is written twice: by a ramp that passes it as SB falls and goes on
* for 50 ns, as the node integrates until the reference switch closes, and by one that ends
* 600 ns early. Their difference over the ramp slope is the lag that B keeps after its
* delayed opening, negative if B opens too late.
* Slot order: 0, 4.6, 13.8, 18.4 and 9.2 uA (0 to 115% of full scale), ramp first. The
* zero level ramps up by 4 uA and back. After the last slot B holds for 8 us.
iz 0 in pwl(1n 26u 600n 26u 1350n 30u 2150n 25.73u 2170n 10u 2950n 10u 2970n 26u 4000n 26u 4001n 26u 4600n 26u 5050n 30u 5500n 26u 6150n 26u 6170n 10u 6950n 10u 6970n 26u 8000n 26u 8001n 26u 8600n 26u 10150n 21.25u 10170n 10u 10950n 10u 10970n 26u 12000n 26u 12001n 26u 12600n 26u 13500n 21.4u 14150n 21.4u 14170n 10u 14950n 10u 14970n 26u 16000n 26u 16001n 26u 16600n 26u 18150n 11.74u 18170n 10u 18950n 10u 18970n 26u 20000n 26u 20001n 26u 20600n 26u 21500n 12.2u 22150n 12.2u 22170n 10u 22950n 10u 22970n 26u 24000n 26u 24001n 26u 24600n 26u 26150n 6.99u 26170n 10u 26950n 10u 26970n 26u 28000n 26u 28001n 26u 28600n 26u 29500n 7.6u 30150n 7.6u 30170n 10u 30950n 10u 30970n 26u 32000n 26u 32001n 26u 32600n 26u 34150n 16.49u 34170n 10u 34950n 10u 34970n 26u 36000n 26u 36001n 26u 36600n 26u 37500n 16.8u 38150n 16.8u 38170n 10u 38950n 10u 38970n 26u 40000n 26u)
iop 0 in 0
rz in 0 10meg
cz in 0 0.2p

* SEQUENCER PHASES
vsa sa_src 0 pwl(0n {vdd} 550n {vdd} 551n 0 2900n 0 2901n {vdd} 4550n {vdd} 4551n 0 6900n 0 6901n {vdd} 8550n {vdd} 8551n 0 10900n 0 10901n {vdd} 12550n {vdd} 12551n 0 14900n 0 14901n {vdd} 16550n {vdd} 16551n 0 18900n 0 18901n {vdd} 20550n {vdd} 20551n 0 22900n 0 22901n {vdd} 24550n {vdd} 24551n 0 26900n 0 26901n {vdd} 28550n {vdd} 28551n 0 30900n 0 30901n {vdd} 32550n {vdd} 32551n 0 34900n 0 34901n {vdd} 36550n {vdd} 36551n 0 38900n 0 38901n {vdd} 48000n {vdd} 48001n 0)
vsb sb_pwl 0 pwl(0n 0 550n 0 551n {vdd} 2100n {vdd} 2101n 0 4550n 0 4551n {vdd} 6100n {vdd} 6101n 0 8550n 0 8551n {vdd} 10100n {vdd} 10101n 0 12550n 0 12551n {vdd} 14100n {vdd} 14101n 0 16550n 0 16551n {vdd} 18100n {vdd} 18101n 0 20550n 0 20551n {vdd} 22100n {vdd} 22101n 0 24550n 0 24551n {vdd} 26100n {vdd} 26101n 0 28550n 0 28551n {vdd} 30100n {vdd} 30101n 0 32550n 0 32551n {vdd} 34100n {vdd} 34101n 0 36550n 0 36551n {vdd} 38100n {vdd} 38101n 0)
vsc sc_src 0 pwl(0n 0 2100n 0 2101n {vdd} 2900n {vdd} 2901n 0 6100n 0 6101n {vdd} 6900n {vdd} 6901n 0 10100n 0 10101n {vdd} 10900n {vdd} 10901n 0 14100n 0 14101n {vdd} 14900n {vdd} 14901n 0 18100n 0 18101n {vdd} 18900n {vdd} 18901n 0 22100n 0 22101n {vdd} 22900n {vdd} 22901n 0 26100n 0 26101n {vdd} 26900n {vdd} 26901n 0 30100n 0 30101n {vdd} 30900n {vdd} 30901n 0 34100n 0 34101n {vdd} 34900n {vdd} 34901n 0 38100n 0 38101n {vdd} 38900n {vdd} 38901n 0)
voe oe_src 0 pwl(0n 0 3000n 0 3001n {vdd} 3999n {vdd} 4000n 0 7000n 0 7001n {vdd} 7999n {vdd} 8000n 0 11000n 0 11001n {vdd} 11999n {vdd} 12000n 0 15000n 0 15001n {vdd} 15999n {vdd} 16000n 0 19000n 0 19001n {vdd} 19999n {vdd} 20000n 0 23000n 0 23001n {vdd} 23999n {vdd} 24000n 0 27000n 0 27001n {vdd} 27999n {vdd} 28000n 0 31000n 0 31001n {vdd} 31999n {vdd} 32000n 0 35000n 0 35001n {vdd} 35999n {vdd} 36000n 0 39000n 0 39001n {vdd} 39999n {vdd} 40000n 0)
* For the terminal margin point B tracks beside A.
vsb_force sb_src sb_pwl {b_forced*vdd}
rsa sa_src sa 100
rsb sb_src sb 100
rsc sc_src sc 100
roe oe_src oe 100

* DIVIDER INPUTS AT THEIR OPERATING VOLTAGE
vnum num 0 0.75
vden den 0 0.80

xdut vdd 0 in num den sa sb sc oe ibm in cd cd karis_memories

.param b_forced=0

* WORKING POINT AT TT
.nodeset v(xdut.vbp)=0.53 v(xdut.vbj)=0.53 v(xdut.vcp)=0.37 v(in)=0.99 v(xdut.g_a)=0.99
.nodeset v(xdut.c_a)=1.2 v(cd)=0.49 v(xdut.j_a)=1.39

.control
* TERMINAL MARGIN
* A has no J, so the highest terminal that a J cascode sees is B's, while it tracks the
* most it ever stores: J plus 1.6 uA, 10% of full scale below zero input. B and A both
* track, as B does with A's held gate beside it, so the two share Z + J; a first point
* reads J and Z is then set to J plus 3.2 uA.
alterparam b_forced = 1
reset
op
let j_b = @m.xdut.xmpjb.msky130_fd_pr__pfet_01v8[id]
let value = j_b + 3.2u - 26u
set extra = "$&value"
alter iop dc = $extra
op
* A and B do not share exactly, so Z is corrected four times by what B still lacks. Each
* point is a plot of its own, so the setting is kept as a variable.
foreach step 1 2 3 4
  let j_b = @m.xdut.xmpjb.msky130_fd_pr__pfet_01v8[id]
  let m_b = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
  let value = $extra + 2*(j_b + 1.6u - m_b)
  set extra = "$&value"
  alter iop dc = $extra
  op
end
let j_b = @m.xdut.xmpjb.msky130_fd_pr__pfet_01v8[id]
let m_b = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
let miss = abs(m_b - j_b - 1.6u)/1.6u
let gap = abs(v(xdut.g_b) - v(xdut.t_b))
let margin = 1000*(abs(@m.xdut.xmpcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpcb.msky130_fd_pr__pfet_01v8[vdsat]))
let terminal = v(xdut.t_b)
if miss < 0.2
  if gap < 10m
    echo "terminal_margin_mv = $&margin"
    echo "terminal_v = $&terminal"
  else
    echo "memory_track: B is not tracking at the operating point, no terminal margin"
  end
else
  echo "memory_track: B carries J plus $&m_b less $&j_b, not 1.6 uA, no terminal margin"
end

* LAG, READ-BACK AND DROOP
alter iop dc = 0
alterparam b_forced = 0
reset
save i(vnum) xdut.g_b
tran 1n 48000n
meas tran num0 avg i(vnum) from=3800n to=3975n
meas tran num1 avg i(vnum) from=7800n to=7975n
meas tran num2 avg i(vnum) from=11800n to=11975n
meas tran num3 avg i(vnum) from=15800n to=15975n
meas tran num4 avg i(vnum) from=19800n to=19975n
meas tran num5 avg i(vnum) from=23800n to=23975n
meas tran num6 avg i(vnum) from=27800n to=27975n
meas tran num7 avg i(vnum) from=31800n to=31975n
meas tran num8 avg i(vnum) from=35800n to=35975n
meas tran num9 avg i(vnum) from=39800n to=39975n
meas tran droop_start find v(xdut.g_b) at=40000n
meas tran droop_end find v(xdut.g_b) at=48000n
let found = 0
let lag_low = 1
let lag_high = -1
let lag_worst = 0
let error_low = 1
let error_high = -1
let found = found + 1 + 0*num0 + 0*num1
let lag = (num1 - num0)/5.33333u*1u
let lag_low = min(lag_low, lag)
let lag_high = max(lag_high, lag)
let lag_worst = max(lag_worst, abs(lag))
let error = num1 - 0u
let error_low = min(error_low, error)
let error_high = max(error_high, error)
let lag_ns = lag*1e9
let error_na = error*1e9
echo "level 0 uA: lag $&lag_ns ns, plateau read-back error $&error_na nA"
let found = found + 1 + 0*num2 + 0*num3
let lag = (num3 - num2)/3.06667u*1u
let lag_low = min(lag_low, lag)
let lag_high = max(lag_high, lag)
let lag_worst = max(lag_worst, abs(lag))
let error = num3 - 4.6u
let error_low = min(error_low, error)
let error_high = max(error_high, error)
let lag_ns = lag*1e9
let error_na = error*1e9
echo "level 4.6 uA: lag $&lag_ns ns, plateau read-back error $&error_na nA"
let found = found + 1 + 0*num4 + 0*num5
let lag = (num5 - num4)/9.2u*1u
let lag_low = min(lag_low, lag)
let lag_high = max(lag_high, lag)
let lag_worst = max(lag_worst, abs(lag))
let error = num5 - 13.8u
let error_low = min(error_low, error)
let error_high = max(error_high, error)
let lag_ns = lag*1e9
let error_na = error*1e9
echo "level 13.8 uA: lag $&lag_ns ns, plateau read-back error $&error_na nA"
let found = found + 1 + 0*num6 + 0*num7
let lag = (num7 - num6)/12.2667u*1u
let lag_low = min(lag_low, lag)
let lag_high = max(lag_high, lag)
let lag_worst = max(lag_worst, abs(lag))
let error = num7 - 18.4u
let error_low = min(error_low, error)
let error_high = max(error_high, error)
let lag_ns = lag*1e9
let error_na = error*1e9
echo "level 18.4 uA: lag $&lag_ns ns, plateau read-back error $&error_na nA"
let found = found + 1 + 0*num8 + 0*num9
let lag = (num9 - num8)/6.13333u*1u
let lag_low = min(lag_low, lag)
let lag_high = max(lag_high, lag)
let lag_worst = max(lag_worst, abs(lag))
let error = num9 - 9.2u
let error_low = min(error_low, error)
let error_high = max(error_high, error)
let lag_ns = lag*1e9
let error_na = error*1e9
echo "level 9.2 uA: lag $&lag_ns ns, plateau read-back error $&error_na nA"
* The read-back at 9.2 uA shows that the cells work before any figure is printed.
let working = abs(num9 - 9.2u)/9.2u
if found = 5
  if working < 0.1
    let lag_variation_ns = (lag_high - lag_low)*1e9
    let lag_max_ns = lag_worst*1e9
    let static_span_pct = (error_high - error_low)/16u*100
    let droop_uv_us = abs(droop_end - droop_start)/8u
    echo "lag_variation_ns = $&lag_variation_ns"
    echo "lag_max_ns = $&lag_max_ns"
    echo "static_span_pct = $&static_span_pct"
    echo "droop_uv_us = $&droop_uv_us"
  else
    echo "memory_track: 9.2 uA written, $&num9 read, no figure"
  end
else
  echo "memory_track: $&found of 5 levels measured, no figure"
end
.endc
.end
