divider settling at a 5% input from the keep-alive state, into the ADC load
vdd vdd 0 {vdd}

* UNIT AND IBD SOURCES
* The output stage of karis_bias (M4 to M6, R1, M9 and M10, M15 and M16) on 2.5 uA
* references, so UNIT and IBD have the bias block's output impedance and compliance.
* UNIT sits at that compliance while the loop idles on the keep-alive currents.
ipg pg 0 2.5u
xmpr pr pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xmpg pg pc pr vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
ipc pc 0 2.5u
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xrpc pc pb 0 sky130_fd_pr__res_high_po W=0.35 L=100 mult=1
xmus sunit pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xmuc unit pc sunit vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xmbs sibd pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xmbc ibd pc sibd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

* MEMORY OUTPUTS
* 1 uA in each input until the output phase at 1 us, then 5% of a 16 uA DEN
inum vdd num pwl(0 1u 1u 1u 1.002u 0.8u)
iden vdd den pwl(0 1u 1u 1u 1.002u 16u)
rnum num 0 100meg
rden den 0 100meg
cnum num 0 0.1p
cden den 0 0.1p

* ADC LOAD, 50 KOHM AND 1 PF
vsense out load 0
xrload load 0 0 sky130_fd_pr__res_high_po W=1 L=150 mult=1
xcload load 0 sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1

vunit unit unit_dut 0
xdut vdd 0 num den unit_dut out ibd karis_divider

.control
* The band is 0.25% of the current MUNIT carries. vsense gives the divider's own
* output current, and v(out) adds the load's R C to it.
tran 1n 3u
meas tran ifs avg i(vunit) from=2.8u to=3u
meas tran ifinal avg i(vsense) from=2.8u to=3u
meas tran final avg v(out) from=2.8u to=3u
let band_i = 0.0025*ifs
let band_v = band_i*final/ifinal
let dev_i = abs(i(vsense) - ifinal)
let dev_v = abs(v(out) - final)
meas tran t_current when dev_i=band_i cross=last
meas tran t_output when dev_v=band_v cross=last

let current_settle_ns = (t_current - 1u)*1e9
let output_settle_ns = (t_output - 1u)*1e9
let error_5pct_pct = (ifinal - 0.05*ifs)/ifs*100
let ifs_ua = ifs*1e6
echo "current_settle_ns = $&current_settle_ns"
echo "output_settle_ns = $&output_settle_ns"
echo "error_5pct_pct = $&error_5pct_pct"
echo "ifs_ua = $&ifs_ua"
.endc
.end
