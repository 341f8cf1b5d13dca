KARIS model check on the transistors: eight levels on the narrow range, then eight on the wide range
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* Frame 0 warms the channel up. Frames 1 and 2 carry the narrow levels, frames 3 and 4 the
* wide ones; photocurrent p<lane>_<frame> flows in that lane's slot of the frame.
.param mode=0
.param narrow_scale=0.30u wide_scale=1.21u step={0.9/7}
.param p0_1={(0.05 + 7*step)*narrow_scale} p1_1={(0.05 + 0*step)*narrow_scale}
.param p2_1={(0.05 + 5*step)*narrow_scale} p3_1={(0.05 + 2*step)*narrow_scale}
.param p0_2={(0.05 + 3*step)*narrow_scale} p1_2={(0.05 + 4*step)*narrow_scale}
.param p2_2={(0.05 + 1*step)*narrow_scale} p3_2={(0.05 + 6*step)*narrow_scale}
.param p0_3={(0.05 + 7*step)*wide_scale} p1_3={(0.05 + 0*step)*wide_scale}
.param p2_3={(0.05 + 5*step)*wide_scale} p3_3={(0.05 + 2*step)*wide_scale}
.param p0_4={(0.05 + 3*step)*wide_scale} p1_4={(0.05 + 4*step)*wide_scale}
.param p2_4={(0.05 + 1*step)*wide_scale} p3_4={(0.05 + 6*step)*wide_scale}

.include $ROOT/benches/channel_common.spice
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vmode mode 0 {mode*vdd}

* RANGE PIN
* This vwide takes the place of the surroundings' static one. It switches just after the
* start of frame 3, while every lane is held at VRH.
vwide wide_source 0 pwl(0 0 48.16u 0 48.17u {vdd})

* PHOTOCURRENTS
* Each lane's current steps 100 ns after the end of its slot, while it is held at VRH.
ipd0 pd0 0 pwl(0 {p0_1} 20.25u {p0_1} 20.35u {p0_2} 36.25u {p0_2} 36.35u {p0_3} 52.25u {p0_3}
+ 52.35u {p0_4})
ipd1 pd1 0 pwl(0 {p1_1} 24.25u {p1_1} 24.35u {p1_2} 40.25u {p1_2} 40.35u {p1_3} 56.25u {p1_3}
+ 56.35u {p1_4})
ipd2 pd2 0 pwl(0 {p2_1} 28.25u {p2_1} 28.35u {p2_2} 44.25u {p2_2} 44.35u {p2_3} 60.25u {p2_3}
+ 60.35u {p2_4})
ipd3 pd3 0 pwl(0 {p3_1} 32.25u {p3_1} 32.35u {p3_2} 48.25u {p3_2} 48.35u {p3_3} 64.25u {p3_3}
+ 64.35u {p3_4})

.control
save i(vout_meter) i(vfs_meter)
tran 5n 80.2u

* Slots 4 to 19, read at the end of each output phase
let start = 150.5n
let cycle = 50n
echo "first_slot 4" > model_channel.dat
foreach slot 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let at_out = start + ($slot + 1)*80*cycle - 2n
  meas tran out_current find i(vout_meter) at=$&at_out
  meas tran slot_full_scale find i(vfs_meter) at=$&at_out
  echo "slot{$slot}_out $&out_current" >> model_channel.dat
  echo "slot{$slot}_full_scale $&slot_full_scale" >> model_channel.dat
end
.endc
.end
