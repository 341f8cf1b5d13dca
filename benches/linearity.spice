KARIS linearity: wide range, 0 to 100% of full scale, eight equal steps from 5% to 95% and the ends

.param wide=1 mode=0
.param full_scale_photo=1.207u
* Levels 0 to 7 are 5% plus 12.857% steps. Each lane carries two of them, one in each pass,
* so that a lane's own gain can't line up with the input.
.param step={0.9/7}
.param first1={0.05 + 0*step} second1={0.05 + 4*step}
.param first2={0.05 + 5*step} second2={0.05 + 1*step}
.param first3={0.05 + 2*step} second3={0.05 + 6*step}
.param first0={0.05 + 7*step} second0={0.05 + 3*step}

.include $ROOT/benches/channel_common.spice
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vmode mode 0 {mode*vdd}

* A third measured frame reads the low end and the top: lanes 0 to 3 at 0, 1, 2 and 100%.
.param third0=0 third1=0.01 third2=0.02 third3=1

* Each photocurrent steps while its lane is held at VRH between two measured slots.
.param swap0=24.15u swap1=28.15u swap2=32.15u swap3=36.15u
.param again0=40.15u again1=44.15u again2=48.15u again3=52.15u
ipd0 pd0 0 pwl(0 {first0*full_scale_photo} {swap0} {first0*full_scale_photo} {swap0+100n} {second0*full_scale_photo}
+ {again0} {second0*full_scale_photo} {again0+100n} {third0*full_scale_photo})
ipd1 pd1 0 pwl(0 {first1*full_scale_photo} {swap1} {first1*full_scale_photo} {swap1+100n} {second1*full_scale_photo}
+ {again1} {second1*full_scale_photo} {again1+100n} {third1*full_scale_photo})
ipd2 pd2 0 pwl(0 {first2*full_scale_photo} {swap2} {first2*full_scale_photo} {swap2+100n} {second2*full_scale_photo}
+ {again2} {second2*full_scale_photo} {again2+100n} {third2*full_scale_photo})
ipd3 pd3 0 pwl(0 {first3*full_scale_photo} {swap3} {first3*full_scale_photo} {swap3+100n} {second3*full_scale_photo}
+ {again3} {second3*full_scale_photo} {again3+100n} {third3*full_scale_photo})

.control
save out i(vout_meter) i(vfs_meter)
tran 5n 64.2u

let start = 150.5n
let cycle = 50n
echo "" > linearity.dat
* the first frame warms the channel up; slots 4 to 15 are read
let slot = 4
let level = 0
while slot < 16
  let index = slot % 4
  let at_out = start + (slot + 1)*80*cycle - 2n
  meas tran out_current find i(vout_meter) at=$&at_out
  meas tran slot_full_scale find i(vfs_meter) at=$&at_out
  echo "out{$&level} $&out_current" >> linearity.dat
  echo "full_scale{$&level} $&slot_full_scale" >> linearity.dat
  let slot = slot + 1
  let level = level + 1
end

* inputs of slots 4 to 15, in slot order: lanes 0 to 3 in each of the three frames
let step = 0.9/7
let inputs = vector(12)
let inputs[0] = 0.05 + 7*step
let inputs[1] = 0.05 + 0*step
let inputs[2] = 0.05 + 5*step
let inputs[3] = 0.05 + 2*step
let inputs[4] = 0.05 + 3*step
let inputs[5] = 0.05 + 4*step
let inputs[6] = 0.05 + 1*step
let inputs[7] = 0.05 + 6*step
let inputs[8] = 0
let inputs[9] = 0.01
let inputs[10] = 0.02
let inputs[11] = 1
let level = 0
while level < 12
  let value = inputs[level]
  echo "input{$&level} $&value" >> linearity.dat
  let level = level + 1
end
.endc
.end
