KARIS noise: .noise on the tracking and output configurations, wide range

.param wide=1
* Control levels as shares of the supply. Tracking: lane 0 selected and held at VRH while A
* tracks. Output: B and C on NUM and DEN.
.param reset_on=1 reference_on=0 output_on=0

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
vsa sa_source 0 {(1 - output_on)*vdd}
rsa sa_source sa 1k
vsb sb_source 0 {output_on*vdd}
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

.control
* Scalars are kept as variables, since each analysis starts a new plot.

* FULL-SCALE DIFFERENCE AT THE MEMORY
* A tracks I_rst/N + J at the reset level and I_ref/N + J at the reference level.
op
let value = @m.xdut.xmemories.xm1a.msky130_fd_pr__nfet_01v8[gm]
set gm_memory = "$&value"
let value = @m.xdut.xmemories.xm1a.msky130_fd_pr__nfet_01v8[id]
set at_reset = "$&value"

* SAMPLED NOISE ON THE MEMORY GATE AND THE NODE
noise v(xdut.xmemories.g_a) ipd0 dec 10 1k 10g
let value = noise2.onoise_total
set gate_noise = "$&value"
noise v(pd0) ipd0 dec 10 1k 10g
let value = noise4.onoise_total
set node_noise = "$&value"

alterparam reset_on=0
alterparam reference_on=1
reset
op
let value = @m.xdut.xmemories.xm1a.msky130_fd_pr__nfet_01v8[id]
set at_reference = "$&value"

* OUTPUT NOISE IN THE ADC BANDWIDTH
* A held memory has no DC operating point, so B and C track here while they drive NUM and
* DEN, which puts the divider near full scale. The load pole near 3 MHz bounds the band.
alterparam reference_on=0
alterparam reset_on=1
alterparam output_on=1
reset
op
let value = i(vfs_meter)
set full_scale_current = "$&value"
let value = v(out_load)/i(vout_meter)
set load = "$&value"
noise v(out_load) ipd0 dec 10 1k 1g
let value = noise6.onoise_total
set output_noise = "$&value"

* DYNAMIC RANGE ESTIMATE
* Two memories enter each output ratio, so the sampled part counts sqrt(2) times.
let difference = $at_reset - $at_reference
let sampled_share = sqrt(2)*$gm_memory*$gate_noise/difference
let node_share = $node_noise/0.4
let output_share = $output_noise/($full_scale_current*$load)
let total_share = sqrt(sampled_share^2 + node_share^2 + output_share^2)
let dr_db = -20*log10(total_share)
let sampled_pct = 100*sampled_share
let node_pct = 100*node_share
let output_pct = 100*output_share
let difference_ua = difference*1e6
echo "difference_ua = $&difference_ua"
echo "sampled_pct = $&sampled_pct"
echo "node_pct = $&node_pct"
echo "output_pct = $&output_pct"
echo "dr_db = $&dr_db"
echo "output_noise_v = $output_noise"
echo "gate_noise_v = $gate_noise"
echo "full_scale_a = $full_scale_current"
echo "load_ohm = $load"
.endc
.end
