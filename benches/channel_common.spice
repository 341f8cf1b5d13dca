* Channel driven by the sequencer, shared by the whole-channel benches

.include $ROOT/benches/channel_surroundings.spice
.include $ROOT/spice/karis_sequencer_io.spice

* The sequencer's buffers have their own source so that the channel's current is read alone.
vlogic vlogic 0 {vdd}

* CHANNEL
xdut vdd 0 vrh vrl iref wide pd0 pd1 pd2 pd3 rsth_n0 rsth_n1 rsth_n2 rsth_n3
+ rstl_n0 rstl_n1 rstl_n2 rstl_n3 sel0 sel1 sel2 sel3 sa sb sc out_en out fs karis_channel

* SEQUENCER
xsequencer vlogic 0 clk rst_n mode rsth_n0 rsth_n1 rsth_n2 rsth_n3 rstl_n0 rstl_n1 rstl_n2 rstl_n3
+ sel0 sel1 sel2 sel3 sa sb sc out_en lane0 lane1 strobe karis_sequencer_io
vrst rst_n 0 pwl(0 0 120n 0 121n {vdd})
