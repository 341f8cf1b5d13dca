bias and conveyor start-up after a supply ramp

* RAMPED SUPPLY AND REFERENCE
VDD vdd 0 PWL(0 0 0.1u 0 1.1u {vdd})
IREF 0 iref 10u
RREF iref 0 1meg

* BIAS AND CONVEYOR
xbias vdd 0 iref vrh vy unit fs ibc ibm ibd karis_bias
xdut vdd 0 line vy z ibc line d d karis_conveyor

* BIAS LOADS
* UNIT, IBM and IBD each sink into a diode-connected nfet as the receiving blocks do.
VUNIT unit unit_load 0
XUNIT unit_load unit_load 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1
XIBM ibm ibm 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1
XIBD ibd ibd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1

* Z LOAD
* The memory input node is held at 0.8 V, scaled with the ramp.
EZ z 0 vdd 0 {0.8/vdd}

* LINE LOAD
* Lane 0 reads with its node held at 1.3 V and SEL high, and lanes 1 to 3 are idle at VRH.
* Every level and control follows the ramp. A 0.2 pF MIM stands for the line wire.
EPD pd 0 vdd 0 {1.3/vdd}
EVRH vrh 0 vdd 0 {1.5/vdd}
EVRL vrl 0 vdd 0 {1.1/vdd}
xlane0 vdd 0 pd vrh vrl line vdd vdd vdd 0 karis_lane
xlane1 vdd 0 pd1 vrh vrl line 0 vdd 0 0 karis_lane
xlane2 vdd 0 pd2 vrh vrl line 0 vdd 0 0 karis_lane
xlane3 vdd 0 pd3 vrh vrl line 0 vdd 0 0 karis_lane
XWIRE line 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

.control
save v(vy) v(line) i(vunit) v(z) v(vdd)
tran 2n 20u 0 5n uic

* SETTLING
* Final values are those at 20 us. The settling time counts from the end of the ramp to the
* last sample at which any of VY, the UNIT current or the line is outside 1% of its final value.
linearize v(vy) v(line) i(vunit)
let t = time
let n = length(t)
let vy_end = v(vy)[n-1]
let line_end = v(line)[n-1]
let unit_end = i(vunit)[n-1]
let off = abs(v(vy) - vy_end) gt 0.01 * abs(vy_end)
let off = off + (abs(v(line) - line_end) gt 0.01 * abs(line_end))
let off = off + (abs(i(vunit) - unit_end) gt 0.01 * abs(unit_end))
let ramp_end = 1.1e-6
let last = 0
let k = 0
while k < n
  if off[k] > 0
    let last = k
  end
  let k = k + 1
end
let settle = 1e6 * (t[min(last + 1, n - 1)] - ramp_end)
if settle < 0
  let settle = 0
end
let unit_ua = 1e6 * unit_end
echo "vy_final_v = $&vy_end"
echo "line_final_v = $&line_end"
echo "unit_final_ua = $&unit_ua"
echo "settle_us = $&settle"
.endc
.end
