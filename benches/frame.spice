KARIS frame: four lanes at 20, 40, 60 and 80% of narrow full scale

.param wide=0 mode=0 extremes=0
.param full_scale_photo=0.30u
.param level0={extremes ? 0 : 0.2} level1={extremes ? 1.15 : 0.4}
.param level2={extremes ? 0.5 : 0.6} level3={extremes ? 1.0 : 0.8}
.param photo0={level0*full_scale_photo} photo1={level1*full_scale_photo}
.param photo2={level2*full_scale_photo} photo3={level3*full_scale_photo}
.csparam level0={level0} level1={level1} level2={level2} level3={level3}

.include $ROOT/benches/channel_common.spice
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vmode mode 0 {mode*vdd}
ipd0 pd0 0 {photo0}
ipd1 pd1 0 {photo1}
ipd2 pd2 0 {photo2}
ipd3 pd3 0 {photo3}

.control
save pd0 pd1 pd2 pd3 out xdut.mem_in i(vdd) i(vout_meter) i(vfs_meter)
tran 5n 32.2u
wrdata frame_wave.txt v(pd0) v(pd1) v(pd2) v(pd3) v(out)

* The first frame after reset warms the channel up: its slots still carry a start-up
* error of up to 0.2%. Lanes are read in the second frame, slots 4 to 7.
let start = 150.5n
let cycle = 50n
let lane = 4
echo "" > frame.dat
while lane < 8
  let slot = start + lane*80*cycle
  let at_reset = slot + 11*cycle - 2n
  let at_signal = slot + 42*cycle + 2n
  let at_reference = slot + 58*cycle - 2n
  let at_out = slot + 80*cycle - 2n
  let at_phase = slot + 60*cycle
  let index = lane % 4
  meas tran reset_level find v(pd$&index) at=$&at_reset
  meas tran signal_level find v(pd$&index) at=$&at_signal
  meas tran reference_level find v(pd$&index) at=$&at_reference
  meas tran out_current find i(vout_meter) at=$&at_out
  meas tran lane_full_scale find i(vfs_meter) at=$&at_out
  meas tran out_peak max i(vout_meter) from=$&at_phase to=$&at_out
  echo "lane{$&index}_reset $&reset_level" >> frame.dat
  echo "lane{$&index}_signal $&signal_level" >> frame.dat
  echo "lane{$&index}_reference $&reference_level" >> frame.dat
  echo "lane{$&index}_out $&out_current" >> frame.dat
  echo "lane{$&index}_full_scale $&lane_full_scale" >> frame.dat
  echo "lane{$&index}_peak $&out_peak" >> frame.dat
  let lane = lane + 1
end

echo "lane0_level $&level0" >> frame.dat
echo "lane1_level $&level1" >> frame.dat
echo "lane2_level $&level2" >> frame.dat
echo "lane3_level $&level3" >> frame.dat

let frame_end = start + 8*80*cycle - 2n
let frame_start = start + 4*80*cycle
meas tran supply_current avg i(vdd) from=$&frame_start to=$&frame_end
let idd_avg_ua = -supply_current*1e6
echo "idd_avg_ua = $&idd_avg_ua"
meas tran in_high max v(xdut.mem_in) from=$&frame_start to=$&frame_end
meas tran in_low min v(xdut.mem_in) from=$&frame_start to=$&frame_end
let in_excursion_mv = (in_high - in_low)*1e3
echo "in_excursion_mv = $&in_excursion_mv"
.endc
.end
