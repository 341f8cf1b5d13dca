KARIS settling: 95% after 5% and 5% after 95%, the clock stopped in the second output phase

.param wide=0 mode=0 order=1
.param full_scale_photo=0.30u
.param low=0.05 high=0.95
.param photo0={order == 1 ? low*full_scale_photo : high*full_scale_photo}
.param photo1={order == 1 ? high*full_scale_photo : low*full_scale_photo}

.include $ROOT/benches/channel_common.spice
* A warm-up frame, then lane 0 and lane 1 in slots 4 and 5. The 483rd and last clock edge
* starts cycle 79 of slot 5, so OUT_EN stays on and the output runs on to its final value.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n 483)
vmode mode 0 0
ipd0 pd0 0 {photo0}
ipd1 pd1 0 {photo1}
ipd2 pd2 0 0
ipd3 pd3 0 0

.control
save i(vout_meter) @m.xdut.xdivider.xmunit.msky130_fd_pr__nfet_01v8[id]
let start = 150.5n
let cycle = 50n
let at_end = start + 480*cycle
let at_final = at_end + 5u
echo "" > settling.dat

tran 5n 29.2u
meas tran end_first find i(vout_meter) at=$&at_end
meas tran final_first find i(vout_meter) at=$&at_final
meas tran full_scale find @m.xdut.xdivider.xmunit.msky130_fd_pr__nfet_01v8[id] at=$&at_end
echo "order1_end $&end_first" >> settling.dat
echo "order1_final $&final_first" >> settling.dat
echo "full_scale $&full_scale" >> settling.dat

alterparam order=2
reset
tran 5n 29.2u
meas tran end_second find i(vout_meter) at=$&at_end
meas tran final_second find i(vout_meter) at=$&at_final
echo "order2_end $&end_second" >> settling.dat
echo "order2_final $&final_second" >> settling.dat
.endc
.end
