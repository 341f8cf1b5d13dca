memory block alone: write and read-back linearity over the stored range
* PATTERN
* The pattern runs twice and is read in the second pass, slots 5 to 9. Read straight after
* the operating point, the first slot carries a start-up error of 0.1 to 0.3% of full scale.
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
iz 0 in pwl(0n 26u 1n 26u 600n 26u 2100n 26.32u 2150n 26.32u 2170n 10u 2950n 10u 2970n 26u 4000n 26u 4001n 26u 4600n 26u 6100n 7.6u 6150n 7.6u 6170n 10u 6950n 10u 6970n 26u 8000n 26u 8001n 20u 8600n 20u 10100n 19.2u 10150n 19.2u 10170n 10u 10950n 10u 10970n 20u 12000n 20u 12001n 24u 12600n 24u 14100n 16u 14150n 16u 14170n 5.6u 14950n 5.6u 14970n 24u 16000n 24u 16001n 18u 16600n 18u 18100n 6u 18150n 6u 18170n 12u 18950n 12u 18970n 18u 20000n 18u 20001n 26u 20600n 26u 22100n 26.32u 22150n 26.32u 22170n 10u 22950n 10u 22970n 26u 24000n 26u 24001n 26u 24600n 26u 26100n 7.6u 26150n 7.6u 26170n 10u 26950n 10u 26970n 26u 28000n 26u 28001n 20u 28600n 20u 30100n 19.2u 30150n 19.2u 30170n 10u 30950n 10u 30970n 20u 32000n 20u 32001n 24u 32600n 24u 34100n 16u 34150n 16u 34170n 5.6u 34950n 5.6u 34970n 24u 36000n 24u 36001n 18u 36600n 18u 38100n 6u 38150n 6u 38170n 12u 38950n 12u 38970n 18u 40000n 18u)
rz in 0 10meg
cz in 0 0.2p

* SEQUENCER PHASES
* A tracks from the start, so the operating point is the working one of slot 0.
vsa sa_src 0 pwl(0n {vdd} 550n {vdd} 551n 0 2900n 0 2901n {vdd} 4550n {vdd} 4551n 0 6900n 0 6901n {vdd} 8550n {vdd} 8551n 0 10900n 0 10901n {vdd} 12550n {vdd} 12551n 0 14900n 0 14901n {vdd} 16550n {vdd} 16551n 0 18900n 0 18901n {vdd} 20000n {vdd} 20001n {vdd} 20550n {vdd} 20551n 0 22900n 0 22901n {vdd} 24550n {vdd} 24551n 0 26900n 0 26901n {vdd} 28550n {vdd} 28551n 0 30900n 0 30901n {vdd} 32550n {vdd} 32551n 0 34900n 0 34901n {vdd} 36550n {vdd} 36551n 0 38900n 0 38901n {vdd} 40000n {vdd})
vsb sb_src 0 pwl(0n 0 550n 0 551n {vdd} 2100n {vdd} 2101n 0 4550n 0 4551n {vdd} 6100n {vdd} 6101n 0 8550n 0 8551n {vdd} 10100n {vdd} 10101n 0 12550n 0 12551n {vdd} 14100n {vdd} 14101n 0 16550n 0 16551n {vdd} 18100n {vdd} 18101n 0 20001n 0 20550n 0 20551n {vdd} 22100n {vdd} 22101n 0 24550n 0 24551n {vdd} 26100n {vdd} 26101n 0 28550n 0 28551n {vdd} 30100n {vdd} 30101n 0 32550n 0 32551n {vdd} 34100n {vdd} 34101n 0 36550n 0 36551n {vdd} 38100n {vdd} 38101n 0)
vsc sc_src 0 pwl(0n 0 2100n 0 2101n {vdd} 2900n {vdd} 2901n 0 6100n 0 6101n {vdd} 6900n {vdd} 6901n 0 10100n 0 10101n {vdd} 10900n {vdd} 10901n 0 14100n 0 14101n {vdd} 14900n {vdd} 14901n 0 18100n 0 18101n {vdd} 18900n {vdd} 18901n 0 20001n 0 22100n 0 22101n {vdd} 22900n {vdd} 22901n 0 26100n 0 26101n {vdd} 26900n {vdd} 26901n 0 30100n 0 30101n {vdd} 30900n {vdd} 30901n 0 34100n 0 34101n {vdd} 34900n {vdd} 34901n 0 38100n 0 38101n {vdd} 38900n {vdd} 38901n 0)
voe oe_src 0 pwl(0n 0 3000n 0 3001n {vdd} 4000n {vdd} 4001n 0 7000n 0 7001n {vdd} 8000n {vdd} 8001n 0 11000n 0 11001n {vdd} 12000n {vdd} 12001n 0 15000n 0 15001n {vdd} 16000n {vdd} 16001n 0 19000n 0 19001n {vdd} 20000n {vdd} 20001n 0 23000n 0 23001n {vdd} 24000n {vdd} 24001n 0 27000n 0 27001n {vdd} 28000n {vdd} 28001n 0 31000n 0 31001n {vdd} 32000n {vdd} 32001n 0 35000n 0 35001n {vdd} 36000n {vdd} 36001n 0 39000n 0 39001n {vdd} 40000n {vdd})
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
save v(in) i(vnum) i(vden) xdut.g_a
tran 1n 40000n

* A must track at the end of its first phase, with IN inside the conveyor's range.
meas tran in_start find v(in) at=540n
meas tran gate_start find v(xdut.g_a) at=540n
let working = 0
if abs(in_start - gate_start) < 10m
  if in_start > 0.4
    if in_start < 1.2
      let working = 1
    end
  end
end

* READ-BACK AT THE END OF EACH OUTPUT PHASE OF THE SECOND PASS
meas tran num0 avg i(vnum) from=23800n to=23975n
meas tran den0 avg i(vden) from=23800n to=23975n
meas tran num1 avg i(vnum) from=27800n to=27975n
meas tran den1 avg i(vden) from=27800n to=27975n
meas tran num2 avg i(vnum) from=31800n to=31975n
meas tran den2 avg i(vden) from=31800n to=31975n
meas tran num3 avg i(vnum) from=35800n to=35975n
meas tran den3 avg i(vden) from=35800n to=35975n
meas tran num4 avg i(vnum) from=39800n to=39975n
meas tran den4 avg i(vden) from=39800n to=39975n
let found = 0
let found = found + 1 + 0*num0 + 1 + 0*den0
let found = found + 1 + 0*num1 + 1 + 0*den1
let found = found + 1 + 0*num2 + 1 + 0*den2
let found = found + 1 + 0*num3 + 1 + 0*den3
let found = found + 1 + 0*num4 + 1 + 0*den4

* LINEARITY
* Each output against the best-fit line through its five read-backs, in % of 16 uA.
let fs = 16u
let xn0 = -0.32u
let xn1 = 18.4u
let xn2 = 0.8u
let xn3 = 8u
let xn4 = 12u
let mx = (xn0 + xn1 + xn2 + xn3 + xn4) / 5
let my = (num0 + num1 + num2 + num3 + num4) / 5
let sxx = (xn0-mx)^2 + (xn1-mx)^2 + (xn2-mx)^2 + (xn3-mx)^2 + (xn4-mx)^2
let sxy = (xn0-mx)*(num0-my) + (xn1-mx)*(num1-my) + (xn2-mx)*(num2-my) + (xn3-mx)*(num3-my) + (xn4-mx)*(num4-my)
let slope = sxy / sxx
let inl_num = 0
let inl_num = max(inl_num, abs(num0 - my - slope*(xn0-mx)))
let inl_num = max(inl_num, abs(num1 - my - slope*(xn1-mx)))
let inl_num = max(inl_num, abs(num2 - my - slope*(xn2-mx)))
let inl_num = max(inl_num, abs(num3 - my - slope*(xn3-mx)))
let inl_num = max(inl_num, abs(num4 - my - slope*(xn4-mx)))
let gain_num = slope

let xd0 = 16u
let xd1 = 16u
let xd2 = 10u
let xd3 = 18.4u
let xd4 = 6u
let mx = (xd0 + xd1 + xd2 + xd3 + xd4) / 5
let my = (den0 + den1 + den2 + den3 + den4) / 5
let sxx = (xd0-mx)^2 + (xd1-mx)^2 + (xd2-mx)^2 + (xd3-mx)^2 + (xd4-mx)^2
let sxy = (xd0-mx)*(den0-my) + (xd1-mx)*(den1-my) + (xd2-mx)*(den2-my) + (xd3-mx)*(den3-my) + (xd4-mx)*(den4-my)
let slope = sxy / sxx
let inl_den = 0
let inl_den = max(inl_den, abs(den0 - my - slope*(xd0-mx)))
let inl_den = max(inl_den, abs(den1 - my - slope*(xd1-mx)))
let inl_den = max(inl_den, abs(den2 - my - slope*(xd2-mx)))
let inl_den = max(inl_den, abs(den3 - my - slope*(xd3-mx)))
let inl_den = max(inl_den, abs(den4 - my - slope*(xd4-mx)))
let gain_den = slope
let inl = max(inl_num, inl_den) / fs * 100

* ABSOLUTE ERROR
let worst = 0
let worst = max(worst, abs(num0 - xn0))
let worst = max(worst, abs(num1 - xn1))
let worst = max(worst, abs(num2 - xn2))
let worst = max(worst, abs(num3 - xn3))
let worst = max(worst, abs(num4 - xn4))
let worst = max(worst, abs(den0 - xd0))
let worst = max(worst, abs(den1 - xd1))
let worst = max(worst, abs(den2 - xd2))
let worst = max(worst, abs(den3 - xd3))
let worst = max(worst, abs(den4 - xd4))
let error = worst / fs * 100

if found = 10
  if working = 1
    echo "readback_inl_pct = $&inl"
    echo "readback_error_pct = $&error"
    echo "gain_num = $&gain_num"
    echo "gain_den = $&gain_den"
  else
    echo "memory_block: A is not tracking IN at 540 ns ($&in_start V), no figure"
  end
else
  echo "memory_block: $&found of 10 read-back measurements found, no figure"
end
.endc
.end
