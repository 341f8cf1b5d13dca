KARIS noise: .noise on the tracking and output configurations, wide range

.param wide=1
* Control levels as shares of the supply. Tracking: lane 0 selected and held at VRH while A
* tracks, or B with A held. Output: all three memories track, so the park currents drive
* NUM and DEN.
.param reset_on=1 reference_on=0 output_on=0 b_tracks=0

.include $ROOT/benches/channel_surroundings.spice

* CONTROLS
* Static levels through 1 kOhm stand in for the sequencer's buffers, since nothing switches here.
vrsth0 rsth0_source 0 {(1 - reset_on)*vdd}
rrsth0 rsth0_source rsth_n0 1k
vrstl0 rstl0_source 0 {(1 - reference_on)*vdd}
rrstl0 rstl0_source rstl_n0 1k
vsel0 sel0_source 0 {vdd}
rsel0 sel0_source sel0 1k
vidle idle_source 0 0
ridle idle_source idle 1k
voff off_source 0 {vdd}
roff off_source off 1k
vsa sa_source 0 {(1 - b_tracks)*vdd}
rsa sa_source sa 1k
vsb sb_source 0 {max(output_on, b_tracks)*vdd}
rsb sb_source sb 1k
vsc sc_source 0 {output_on*vdd}
rsc sc_source sc 1k
voe oe_source 0 {output_on*vdd}
roe oe_source out_en 1k

* PHOTOCURRENT, ALSO THE NOISE INPUT
ipd0 pd0 0 dc 0.97u ac 1

* CHANNEL
* Idle lanes are held at VRH with select off.
xdut vdd 0 vrh vrl iref wide pd0 pd1 pd2 pd3 rsth_n0 idle idle idle
+ rstl_n0 off off off sel0 idle idle idle sa sb sc out_en out fs karis_channel

* MEMORY REPLICAS
* Kit copies of M1a and M1b take the channel's terminal voltages through unity VCVSs, so
* their current and gm can be read when the memories are extracted. The VCVSs load
* nothing in the channel, and the copies add no noise to it.
ed_m1a d_m1a 0 xdut.memory_cascode 0 1
eg_m1a g_m1a 0 xdut.xmemories.g_a 0 1
xrep_m1a d_m1a g_m1a 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1
ed_m1b d_m1b 0 xdut.xmemories.d_b 0 1
eg_m1b g_m1b 0 xdut.xmemories.g_b 0 1
xrep_m1b d_m1b g_m1b 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1

* HELD GATE OF A
* While B tracks, A's gate has no DC path but its open switch, whose junction leakage
* would set it. A noiseless 1 MH to IN gives it the voltage that A tracked, and with the
* gate's 0.95 pF it resonates near 160 Hz, so the gate is held over the whole band.
lhold_a xdut.xmemories.g_a xdut.mem_in 1meg

* WORKING POINT
* Gmin stepping once settled at ff, 1.98 V, -20 C on a point with 0.3 nA of full scale.
* The nodesets are the working point at tt, and every operating point is checked below.
.nodeset v(xdut.mem_in)=0.9 v(xdut.xmemories.g_a)=0.9 v(xdut.xmemories.c_a)=1.2 v(xdut.memory_cascode)=0.49
.nodeset v(xdut.xmemories.vbp)=0.53 v(xdut.xmemories.vbj)=0.53 v(xdut.xmemories.vcp)=0.39
.nodeset v(xdut.num)=0.68 v(xdut.den)=0.68 v(xdut.unit)=0.71

.control
* Scalars are kept as variables, since each analysis starts a new plot.
set failed = 0
set reasons = none

* FULL-SCALE DIFFERENCE AT THE MEMORY
* A has no J, so while it tracks its memory carries I_rst/N at the reset level and I_ref/N at
* the reference level. B and C hold, with no DC path on their gates, but their input
* switches keep them off IN.
op
let value = @m.xrep_m1a.msky130_fd_pr__nfet_01v8_lvt[id]
set at_reset = "$&value"
let gap = abs(v(xdut.xmemories.g_a) - v(xdut.mem_in))
let full_scale = i(vfs_meter)
if abs(full_scale - 10u) > 1u
  let count = $failed + 1
  set failed = "$&count"
  set reasons = full_scale_reset
end
if gap > 10m
  let count = $failed + 1
  set failed = "$&count"
  set reasons = a_not_tracking
end
if $at_reset < 5u
  let count = $failed + 1
  set failed = "$&count"
  set reasons = z_reset_low
end
if $at_reset > 45u
  let count = $failed + 1
  set failed = "$&count"
  set reasons = z_reset_high
end

alterparam reset_on=0
alterparam reference_on=1
reset
op
let value = @m.xrep_m1a.msky130_fd_pr__nfet_01v8_lvt[id]
set at_reference = "$&value"
let gap = abs(v(xdut.xmemories.g_a) - v(xdut.mem_in))
if gap > 10m
  let count = $failed + 1
  set failed = "$&count"
  set reasons = a_not_tracking_reference
end

* SAMPLED NOISE ON THE MEMORY GATE AND THE NODE
* B tracks at the reset level with A held beside it, as in a frame. A and B then share
* I_rst/N + J, so B carries close to J, its current at zero input and the largest gm
* that B or C samples with.
alterparam reference_on=0
alterparam reset_on=1
alterparam b_tracks=1
reset
op
let value = @m.xrep_m1b.msky130_fd_pr__nfet_01v8_lvt[gm]
set gm_memory = "$&value"
let value = @m.xrep_m1b.msky130_fd_pr__nfet_01v8_lvt[id]
set b_current = "$&value"
let gap = abs(v(xdut.xmemories.g_b) - v(xdut.xmemories.t_b))
if gap > 10m
  let count = $failed + 1
  set failed = "$&count"
  set reasons = b_not_tracking
end
if $b_current < 5u
  let count = $failed + 1
  set failed = "$&count"
  set reasons = b_current_low
end
noise v(xdut.xmemories.g_b) ipd0 dec 10 1k 10g
let value = onoise_total
set gate_noise = "$&value"
noise v(pd0) ipd0 dec 10 1k 10g
let value = onoise_total
set node_noise = "$&value"

* OUTPUT NOISE IN THE ADC BANDWIDTH
* A held memory has no DC operating point, so all three track here and the equal park
* currents drive NUM and DEN, which puts the divider at full scale. The load pole near
* 3 MHz bounds the band.
alterparam b_tracks=0
alterparam output_on=1
reset
op
let value = i(vfs_meter)
set full_scale_current = "$&value"
let value = v(out_load)/i(vout_meter)
set load = "$&value"
let output_share_dc = i(vout_meter)/i(vfs_meter)
if abs(i(vfs_meter) - 10u) > 1u
  let count = $failed + 1
  set failed = "$&count"
  set reasons = full_scale_output
end
if abs(output_share_dc - 1) > 0.1
  let count = $failed + 1
  set failed = "$&count"
  set reasons = output_not_at_full_scale
end
noise v(out_load) ipd0 dec 10 1k 1g
let value = onoise_total
set output_noise = "$&value"

* DYNAMIC RANGE ESTIMATE
* Two memories enter each output ratio, so the sampled part counts sqrt(2) times.
let difference = $at_reset - $at_reference
if difference < 8u
  let count = $failed + 1
  set failed = "$&count"
  set reasons = difference_low
end
if difference > 25u
  let count = $failed + 1
  set failed = "$&count"
  set reasons = difference_high
end
let sampled_share = sqrt(2)*$gm_memory*$gate_noise/difference
let node_share = $node_noise/0.4
let output_share = $output_noise/($full_scale_current*$load)
let total_share = sqrt(sampled_share^2 + node_share^2 + output_share^2)
let dr_db = -20*log10(total_share)
let sampled_pct = 100*sampled_share
let node_pct = 100*node_share
let output_pct = 100*output_share
let difference_ua = difference*1e6
let z_reset_ua = $at_reset*1e6
let b_current_ua = $b_current*1e6
echo "difference_ua = $&difference_ua"
echo "z_reset_ua = $&z_reset_ua"
echo "b_current_ua = $&b_current_ua"
echo "sampled_pct = $&sampled_pct"
echo "node_pct = $&node_pct"
echo "output_pct = $&output_pct"
if $failed = 0
  echo "dr_db = $&dr_db"
else
  echo "noise: $failed operating point checks failed, last $reasons; no dr_db"
end
echo "output_noise_v = $output_noise"
echo "gate_noise_v = $gate_noise"
echo "full_scale_a = $full_scale_current"
echo "load_ohm = $load"
.endc
.end
