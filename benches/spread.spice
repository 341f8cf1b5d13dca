KARIS spread: four lanes at 80%, a frame with triple sampling and a frame with offset subtraction alone

.param wide=0
.param full_scale_photo={wide ? 1.207u : 0.30u}
.param photo={0.8*full_scale_photo}

.include $ROOT/benches/channel_common.spice
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ipd0 pd0 0 {photo}
ipd1 pd1 0 {photo}
ipd2 pd2 0 {photo}
ipd3 pd3 0 {photo}

* MODE rises late in slot 4, after lane 0 has sampled C, so slots 5 to 8 share that reference.
vmode mode 0 pwl(0 0 19.65u 0 19.66u {vdd})

.control
save i(vout_meter) @m.xdut.xdivider.xmunit.msky130_fd_pr__nfet_01v8[id]
tran 5n 36.2u

* slots 1 to 4 run in mode 0 and slots 5 to 8 in mode 1; lanes 1, 2, 3, 0 in each
let start = 150.5n
let cycle = 50n
echo "" > spread.dat
let slot = 1
while slot < 9
  let index = slot % 4
  let mode = floor((slot - 1)/4)
  let at_out = start + (slot + 1)*80*cycle - 2n
  meas tran out_current find i(vout_meter) at=$&at_out
  meas tran lane_full_scale find @m.xdut.xdivider.xmunit.msky130_fd_pr__nfet_01v8[id] at=$&at_out
  echo "mode{$&mode}_lane{$&index}_out $&out_current" >> spread.dat
  echo "mode{$&mode}_lane{$&index}_full_scale $&lane_full_scale" >> spread.dat
  let slot = slot + 1
end
.endc
.end
