memory block alone: write and read-back linearity over the stored range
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
iz 0 in pwl(0n 26u 1n 26u 600n 26u 2100n 26.32u 2150n 26.32u 2170n 10u 2950n 10u 2970n 26u 4000n 26u 4001n 26u 4600n 26u 6100n 7.6u 6150n 7.6u 6170n 10u 6950n 10u 6970n 26u 8000n 26u 8001n 20u 8600n 20u 10100n 19.2u 10150n 19.2u 10170n 10u 10950n 10u 10970n 20u 12000n 20u 12001n 24u 12600n 24u 14100n 16u 14150n 16u 14170n 5.6u 14950n 5.6u 14970n 24u 16000n 24u 16001n 18u 16600n 18u 18100n 6u 18150n 6u 18170n 12u 18950n 12u 18970n 18u 20000n 18u)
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
save v(in) i(vnum) i(vden) xdut.g_a
tran 1n 20000n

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

* READ-BACK AT THE END OF EACH OUTPUT PHASE
meas tran num0 avg i(vnum) from=3800n to=3975n
meas tran den0 avg i(vden) from=3800n to=3975n
meas tran num1 avg i(vnum) from=7800n to=7975n
meas tran den1 avg i(vden) from=7800n to=7975n
meas tran num2 avg i(vnum) from=11800n to=11975n
meas tran den2 avg i(vden) from=11800n to=11975n
meas tran num3 avg i(vnum) from=15800n to=15975n
meas tran den3 avg i(vden) from=15800n to=15975n
meas tran num4 avg i(vnum) from=19800n to=19975n
meas tran den4 avg i(vden) from=19800n to=19975n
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
