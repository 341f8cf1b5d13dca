KARIS channel idle: lane 0 held in reset and selected, A tracking, controls static

.param wide=0
.include $ROOT/benches/channel_surroundings.spice

* STATIC CONTROLS
* The kit buffer's 2 kOhm stands in for the sequencer, whose clock is off here.
vhigh high_source 0 {vdd}
rhigh high_source high 2k
vlow low_source 0 0
rlow low_source low 2k
xdut vdd 0 vrh vrl iref wide pd0 pd1 pd2 pd3 low low low low
+ high high high high high low low low high low low low out fs karis_channel
ipd0 pd0 0 0
ipd1 pd1 0 0
ipd2 pd2 0 0
ipd3 pd3 0 0

.control
save i(vdd) i(vfs_meter) i(vout_meter)
tran 10n 4u
meas tran supply avg i(vdd) from=3u to=4u
meas tran full_scale avg i(vfs_meter) from=3u to=4u
let idle_supply_ua = -supply*1e6
let fs_ua = full_scale*1e6
echo "idle_supply_ua = $&idle_supply_ua"
echo "fs_ua = $&fs_ua"
.endc
.end
