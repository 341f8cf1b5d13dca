KARIS model block run: each lane through two slots, dark then lit, on both ranges
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param vy=0.54 narrow_photo=0.30u wide_photo=1.21u
.csparam narrow_photo={narrow_photo} wide_photo={wide_photo}

* SUPPLY AND LINE
vvdd vdd 0 {vdd}
vline line 0 {vy}

* LEVELS, 20 OHM AND DECOUPLING
* Each lane has its own, so that a switch's IR drop is its own current's alone.
vrh0 vrh_source0 0 1.5
rrh0 vrh_source0 vrh0 20
crh0 vrh0 0 100n
vrl0 vrl_source0 0 1.1
rrl0 vrl_source0 vrl0 20
crl0 vrl0 0 100n
vrh1 vrh_source1 0 1.5
rrh1 vrh_source1 vrh1 20
crh1 vrh1 0 100n
vrl1 vrl_source1 0 1.1
rrl1 vrl_source1 vrl1 20
crl1 vrl1 0 100n
vrh2 vrh_source2 0 1.5
rrh2 vrh_source2 vrh2 20
crh2 vrh2 0 100n
vrl2 vrl_source2 0 1.1
rrl2 vrl_source2 vrl2 20
crl2 vrl2 0 100n
vrh3 vrh_source3 0 1.5
rrh3 vrh_source3 vrh3 20
crh3 vrh3 0 100n
vrl3 vrl_source3 0 1.1
rrl3 vrl_source3 vrl3 20
crl3 vrl3 0 100n
vrh4 vrh_source4 0 1.5
rrh4 vrh_source4 vrh4 20
crh4 vrh4 0 100n
vrl4 vrl_source4 0 1.1
rrl4 vrl_source4 vrl4 20
crl4 vrl4 0 100n
vrh5 vrh_source5 0 1.5
rrh5 vrh_source5 vrh5 20
crh5 vrh5 0 100n
vrl5 vrl_source5 0 1.1
rrl5 vrl_source5 vrl5 20
crl5 vrl5 0 100n
vrh6 vrh_source6 0 1.5
rrh6 vrh_source6 vrh6 20
crh6 vrh6 0 100n
vrl6 vrl_source6 0 1.1
rrl6 vrl_source6 vrl6 20
crl6 vrl6 0 100n
vrh7 vrh_source7 0 1.5
rrh7 vrh_source7 vrh7 20
crh7 vrh7 0 100n
vrl7 vrl_source7 0 1.1
rrl7 vrl_source7 vrl7 20
crl7 vrl7 0 100n

* CONTROLS
* The sequencer's slot timing for one lane, twice: release at 0.6 us, reference switch
* on from 2.15 to 2.9 us, reset again at 2.95 us. B would open at 2.1 us.
vrsth rsth_source 0 pwl(0 0 600n 0 600.2n {vdd} 2950n {vdd} 2950.2n 0 4600n 0 4600.2n {vdd} 6950n {vdd} 6950.2n 0)
rrsth rsth_source rsth_n 200
crsth rsth_n 0 20f
vrstl rstl_source 0 pwl(0 {vdd} 2150n {vdd} 2150.2n 0 2900n 0 2900.2n {vdd} 6150n {vdd} 6150.2n 0 6900n 0 6900.2n {vdd})
rrstl rstl_source rstl_n 200
crstl rstl_n 0 20f
vsel sel_source 0 {vdd}
rsel sel_source sel 200
vnarrow narrow_source 0 0
rnarrow narrow_source narrow 1k
vwide wide_source 0 {vdd}
rwide wide_source wide 1k

* LANES
* Lanes 0 to 3 narrow, then the same on the wide range. The photodiodes are dark in the
* first slot and carry full scale from 3.2 us, while the lane is held at VRH.
cpd0 pd0 0 0.2p
cpd1 pd1 0 0.2p
cpd2 pd2 0 0.2p
cpd3 pd3 0 0.2p
cpd4 pd4 0 0.2p
cpd5 pd5 0 0.2p
cpd6 pd6 0 0.2p
cpd7 pd7 0 0.2p
ipd0 pd0 0 pwl(0 0 3.2u 0 3.3u {narrow_photo})
ipd1 pd1 0 pwl(0 0 3.2u 0 3.3u {narrow_photo})
ipd2 pd2 0 pwl(0 0 3.2u 0 3.3u {narrow_photo})
ipd3 pd3 0 pwl(0 0 3.2u 0 3.3u {narrow_photo})
ipd4 pd4 0 pwl(0 0 3.2u 0 3.3u {wide_photo})
ipd5 pd5 0 pwl(0 0 3.2u 0 3.3u {wide_photo})
ipd6 pd6 0 pwl(0 0 3.2u 0 3.3u {wide_photo})
ipd7 pd7 0 pwl(0 0 3.2u 0 3.3u {wide_photo})
xlane0 vdd 0 pd0 vrh0 vrl0 line rsth_n rstl_n sel narrow karis_lane
xlane1 vdd 0 pd1 vrh1 vrl1 line rsth_n rstl_n sel narrow karis_lane
xlane2 vdd 0 pd2 vrh2 vrl2 line rsth_n rstl_n sel narrow karis_lane
xlane3 vdd 0 pd3 vrh3 vrl3 line rsth_n rstl_n sel narrow karis_lane
xlane4 vdd 0 pd4 vrh4 vrl4 line rsth_n rstl_n sel wide karis_lane
xlane5 vdd 0 pd5 vrh5 vrl5 line rsth_n rstl_n sel wide karis_lane
xlane6 vdd 0 pd6 vrh6 vrl6 line rsth_n rstl_n sel wide karis_lane
xlane7 vdd 0 pd7 vrh7 vrl7 line rsth_n rstl_n sel wide karis_lane

.control
save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)
tran 0.5n 7u

* Dark slot: before and 50 ns after the release, at B's opening and at the end of the
* reference phase. Lit slot: the same but the step. Levels are printed in uV from
* 1.5 V, so that echo's six digits resolve the release step.
echo "narrow_photo $&narrow_photo" > model_lane.dat
echo "wide_photo $&wide_photo" >> model_lane.dat
foreach node 0 1 2 3 4 5 6 7
  meas tran dark_reset find v(pd$node) at=595n
  meas tran dark_release find v(pd$node) at=650n
  meas tran dark_b find v(pd$node) at=2100n
  meas tran dark_reference find v(pd$node) at=2898n
  meas tran lit_reset find v(pd$node) at=4595n
  meas tran lit_b find v(pd$node) at=6100n
  meas tran lit_reference find v(pd$node) at=6898n
  let value = 1e6*(dark_reset - 1.5)
  echo "node{$node}_dark_reset_uv $&value" >> model_lane.dat
  let value = 1e6*(dark_release - 1.5)
  echo "node{$node}_dark_release_uv $&value" >> model_lane.dat
  let value = 1e6*(dark_b - 1.5)
  echo "node{$node}_dark_b_uv $&value" >> model_lane.dat
  let value = 1e6*(dark_reference - 1.5)
  echo "node{$node}_dark_reference_uv $&value" >> model_lane.dat
  let value = 1e6*(lit_reset - 1.5)
  echo "node{$node}_lit_reset_uv $&value" >> model_lane.dat
  let value = 1e6*(lit_b - 1.5)
  echo "node{$node}_lit_b_uv $&value" >> model_lane.dat
  let value = 1e6*(lit_reference - 1.5)
  echo "node{$node}_lit_reference_uv $&value" >> model_lane.dat
end
.endc
.end
