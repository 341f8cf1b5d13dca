KARIS spread: four lanes at 80%, a frame with triple sampling and a frame with offset subtraction alone

.param wide=0 offset_only=1
.csparam offset_only={offset_only}
.param full_scale_photo={wide ? 1.207u : 0.30u}
.param photo={0.8*full_scale_photo}

.include $ROOT/benches/channel_common.spice
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ipd0 pd0 0 {photo}
ipd1 pd1 0 {photo}
ipd2 pd2 0 {photo}
ipd3 pd3 0 {photo}

* MODE rises late in slot 7, after lane 3 has sampled C, so lane 0 samples C in slot 8
* and slots 9 to 11 share that reference.
vmode mode 0 pwl(0 0 31.65u 0 31.66u {vdd})

.control
save i(vout_meter) i(vfs_meter)

* Without the offset-only frame the run stops after the frame in mode 0.
if offset_only
  tran 5n 48.2u
  let slots = 12
else
  tran 5n 32.2u
  let slots = 8
end

* the first frame warms the channel up; slots 4 to 7 run in mode 0 and 8 to 11 in mode 1
let start = 150.5n
let cycle = 50n
echo "" > spread.dat
let slot = 4
while slot < slots
  let index = slot % 4
  let mode = floor(slot/4) - 1
  let at_out = start + (slot + 1)*80*cycle - 2n
  meas tran out_current find i(vout_meter) at=$&at_out
  meas tran lane_full_scale find i(vfs_meter) at=$&at_out
  echo "mode{$&mode}_lane{$&index}_out $&out_current" >> spread.dat
  echo "mode{$&mode}_lane{$&index}_full_scale $&lane_full_scale" >> spread.dat
  let slot = slot + 1
end
.endc
.end
