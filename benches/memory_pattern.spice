memory write and read-back pattern over the stored range
* PATTERN
* slot  I_rst/N  (I_rst-I_ph)/N  (I_rst-I_ref)/N   uA
* 0     26       -0.32           16
* 1     26       18.4            16
* 2     20       0.8             10
* 3     24       8               18.4
* 4     18       12              6

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsrc src 0 {vdd}
ibm src ibm 10u
rbm src ibm 1meg

* CONVEYOR Z OUTPUT MODEL
* Each ramp goes on for 50 ns after SB falls, as the node integrates until the reference
* switch closes, so a late opening of B shows as an error.
iz 0 in pwl(0n 26u 1n 26u 600n 26u 2150n 26.331u 2170n 10u 2950n 10u 2970n 26u 4000n 26u 4001n 26u 4600n 26u 6150n 6.987u 6170n 10u 6950n 10u 6970n 26u 8000n 26u 8001n 20u 8600n 20u 10150n 19.173u 10170n 10u 10950n 10u 10970n 20u 12000n 20u 12001n 24u 12600n 24u 14150n 15.733u 14170n 5.6u 14950n 5.6u 14970n 24u 16000n 24u 16001n 18u 16600n 18u 18150n 5.6u 18170n 12u 18950n 12u 18970n 18u 20000n 18u)
rz in 0 10meg
cz in 0 0.2p

* SEQUENCER PHASES
* A tracks from the start, so the operating point is the working one of slot 0.
vsa sa_src 0 pwl(0n {vdd} 550n {vdd} 551n 0 2900n 0 2901n {vdd} 4550n {vdd} 4551n 0 6900n 0 6901n {vdd} 8550n {vdd} 8551n 0 10900n 0 10901n {vdd} 12550n {vdd} 12551n 0 14900n 0 14901n {vdd} 16550n {vdd} 16551n 0 18900n 0 18901n {vdd} 20000n {vdd} 20001n 0)
vsb sb_src 0 pwl(0n 0 550n 0 551n {vdd} 2100n {vdd} 2101n 0 4550n 0 4551n {vdd} 6100n {vdd} 6101n 0 8550n 0 8551n {vdd} 10100n {vdd} 10101n 0 12550n 0 12551n {vdd} 14100n {vdd} 14101n 0 16550n 0 16551n {vdd} 18100n {vdd} 18101n 0)
vsc sc_src 0 pwl(0n 0 2100n 0 2101n {vdd} 2900n {vdd} 2901n 0 6100n 0 6101n {vdd} 6900n {vdd} 6901n 0 10100n 0 10101n {vdd} 10900n {vdd} 10901n 0 14100n 0 14101n {vdd} 14900n {vdd} 14901n 0 18100n 0 18101n {vdd} 18900n {vdd} 18901n 0)
voe oe_src 0 pwl(0n 0 3000n 0 3001n {vdd} 4000n {vdd} 4001n 0 7000n 0 7001n {vdd} 8000n {vdd} 8001n 0 11000n 0 11001n {vdd} 12000n {vdd} 12001n 0 15000n 0 15001n {vdd} 16000n {vdd} 16001n 0 19000n 0 19001n {vdd} 20000n {vdd} 20001n 0)
rsa sa_src sa 100
rsb sb_src sb 100
rsc sc_src sc 100
roe oe_src oe 100

* DIVIDER INPUTS AT THEIR OPERATING VOLTAGE
vnum num 0 0.75
vden den 0 0.80

xdut vdd 0 in num den sa sb sc oe ibm in cd cd karis_memories

* WORKING POINT AT TT
.nodeset v(xdut.vbp)=0.53 v(xdut.vbj)=0.53 v(xdut.vcp)=0.37 v(in)=0.99 v(xdut.g_a)=0.99
.nodeset v(xdut.c_a)=1.2 v(cd)=0.49 v(xdut.j_a)=1.39

.control
save v(in) i(vnum) i(vden) i(vdd) xdut.g_a
tran 1n 20000n

* A must track at the end of its first phase, with IN inside the conveyor's range.
meas tran in_start find v(in) at=540n
meas tran gate_start find v(xdut.g_a) at=540n
let start_gap = abs(in_start - gate_start)
let working = 0
if start_gap < 10m
  if in_start > 0.4
    if in_start < 1.2
      let working = 1
    end
  end
end
let fs = 16u
meas tran num0 avg i(vnum) from=3800n to=3975n
meas tran den0 avg i(vden) from=3800n to=3975n
meas tran inhi0 max v(in) from=2n to=4000n
meas tran inlo0 min v(in) from=2n to=4000n
meas tran num1 avg i(vnum) from=7800n to=7975n
meas tran den1 avg i(vden) from=7800n to=7975n
meas tran inhi1 max v(in) from=4002n to=8000n
meas tran inlo1 min v(in) from=4002n to=8000n
meas tran num2 avg i(vnum) from=11800n to=11975n
meas tran den2 avg i(vden) from=11800n to=11975n
meas tran inhi2 max v(in) from=8002n to=12000n
meas tran inlo2 min v(in) from=8002n to=12000n
meas tran num3 avg i(vnum) from=15800n to=15975n
meas tran den3 avg i(vden) from=15800n to=15975n
meas tran inhi3 max v(in) from=12002n to=16000n
meas tran inlo3 min v(in) from=12002n to=16000n
meas tran num4 avg i(vnum) from=19800n to=19975n
meas tran den4 avg i(vden) from=19800n to=19975n
meas tran inhi4 max v(in) from=16002n to=20000n
meas tran inlo4 min v(in) from=16002n to=20000n
meas tran idd avg i(vdd) from=4u to=8u
let worst = 0
let excursion = 0
let found = 0
let e = abs(num0 - -0.32u)/fs*100
let found = found + 1 + 0*num0
let worst = max(worst, e)
let e = abs(den0 - 16u)/fs*100
let found = found + 1 + 0*den0
let worst = max(worst, e)
let e = abs(num1 - 18.4u)/fs*100
let found = found + 1 + 0*num1
let worst = max(worst, e)
let e = abs(den1 - 16u)/fs*100
let found = found + 1 + 0*den1
let worst = max(worst, e)
let x = (inhi1 - inlo1)*1000
let excursion = max(excursion, x)
let e = abs(num2 - 0.8u)/fs*100
let found = found + 1 + 0*num2
let worst = max(worst, e)
let e = abs(den2 - 10u)/fs*100
let found = found + 1 + 0*den2
let worst = max(worst, e)
let x = (inhi2 - inlo2)*1000
let excursion = max(excursion, x)
let e = abs(num3 - 8u)/fs*100
let found = found + 1 + 0*num3
let worst = max(worst, e)
let e = abs(den3 - 18.4u)/fs*100
let found = found + 1 + 0*den3
let worst = max(worst, e)
let x = (inhi3 - inlo3)*1000
let excursion = max(excursion, x)
let e = abs(num4 - 12u)/fs*100
let found = found + 1 + 0*num4
let worst = max(worst, e)
let e = abs(den4 - 6u)/fs*100
let found = found + 1 + 0*den4
let worst = max(worst, e)
let x = (inhi4 - inlo4)*1000
let excursion = max(excursion, x)
let idd_ua = -idd*1e6
if found = 10
  if working = 1
    echo "pattern_error_pct = $&worst"
  else
    echo "memory_pattern: A is not tracking IN at 540 ns ($&in_start V), no figure"
  end
else
  echo "memory_pattern: $&found of 10 read-back measurements found, no figure"
end
echo "in_excursion_mv = $&excursion"
echo "idd_ua = $&idd_ua"
let n_ua = num0*1e6
let d_ua = den0*1e6
echo "slot0 num_ua = $&n_ua den_ua = $&d_ua"
let n_ua = num1*1e6
let d_ua = den1*1e6
echo "slot1 num_ua = $&n_ua den_ua = $&d_ua"
let n_ua = num2*1e6
let d_ua = den2*1e6
echo "slot2 num_ua = $&n_ua den_ua = $&d_ua"
let n_ua = num3*1e6
let d_ua = den3*1e6
echo "slot3 num_ua = $&n_ua den_ua = $&d_ua"
let n_ua = num4*1e6
let d_ua = den4*1e6
echo "slot4 num_ua = $&n_ua den_ua = $&d_ua"
.endc
.end
