KARIS settling: 95% after 5% and 5% after 95%, the clock stopped in the second output phase

.param wide=0 mode=0 order=1
.param full_scale_photo=0.30u
.param low=0.05 high=0.95
.param photo0={order == 1 ? low*full_scale_photo : high*full_scale_photo}
.param photo1={order == 1 ? high*full_scale_photo : low*full_scale_photo}

.include $ROOT/benches/channel_common.spice
* A warm-up frame, then lane 0 and lane 1 in slots 4 and 5. The 483rd and last clock edge
* starts cycle 79 of slot 5, so OUT_EN stays on and the output runs on to its final value.
* The held memories droop meanwhile, so the output is read twice more, 2 us and 5 us after
* the phase, and the final value is that line taken back to the end of the phase.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n 483)
vmode mode 0 0
ipd0 pd0 0 {photo0}
ipd1 pd1 0 {photo1}
ipd2 pd2 0 0
ipd3 pd3 0 0

.control
save i(vout_meter) i(vfs_meter)
let start = 150.5n
let cycle = 50n
let at_end = start + 480*cycle
let late_after = 2u
let last_after = 5u
let at_late = at_end + late_after
let at_last = at_end + last_after
echo "" > settling.dat
echo "late_after $&late_after" >> settling.dat
echo "last_after $&last_after" >> settling.dat

tran 5n 29.2u
wrdata settling_wave1.txt i(vout_meter) i(vfs_meter)
meas tran end_first find i(vout_meter) at=$&at_end
meas tran late_first find i(vout_meter) at=$&at_late
meas tran last_first find i(vout_meter) at=$&at_last
meas tran full_scale find i(vfs_meter) at=$&at_end
echo "order1_end $&end_first" >> settling.dat
echo "order1_late $&late_first" >> settling.dat
echo "order1_last $&last_first" >> settling.dat
echo "full_scale $&full_scale" >> settling.dat

alterparam order=2
reset
tran 5n 29.2u
wrdata settling_wave2.txt i(vout_meter) i(vfs_meter)
meas tran end_second find i(vout_meter) at=$&at_end
meas tran late_second find i(vout_meter) at=$&at_late
meas tran last_second find i(vout_meter) at=$&at_last
echo "order2_end $&end_second" >> settling.dat
echo "order2_late $&late_second" >> settling.dat
echo "order2_last $&last_second" >> settling.dat
.endc
.end
