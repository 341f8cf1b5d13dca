KARIS model block run: divider transfer at the channel's DEN, output and full scale into their loads
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* den_level is the DEN current that the memories deliver in the channel at this corner.
.param den_level=16.2u
.csparam den_level={den_level}

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vrh vrh 0 1.5
iref vdd iref 10u
rref vdd iref 100meg
xbias vdd 0 iref vrh vy unit fs ibc ibm ibd karis_bias
vibc ibc 0 0.6
vibm ibm 0 0.6

* MEMORY OUTPUTS
* The meters read what reaches the divider.
inum vdd num_source 0
iden vdd den_source {den_level}
rnum num_source 0 100meg
rden den_source 0 100meg
cnum num_source 0 0.1p
cden den_source 0 0.1p
vnum_meter num_source num 0
vden_meter den_source den 0

* DIVIDER, OUTPUT AND FULL SCALE INTO THE ADC LOADS
vunit_meter unit unit_divider 0
xdut vdd 0 num den unit_divider out ibd karis_divider
vout_meter out out_load 0
xload out_load 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.3 mult=1
xcload out_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7 mf=1 m=1
vfs_meter fs fs_load 0
xfsload fs_load 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.3 mult=1
xcfsload fs_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7 mf=1 m=1

.nodeset v(iref)=0.50 v(xbias.pg)=0.67 v(xbias.pc)=0.44 v(xbias.pb)=0.67 v(xbias.pr)=1.56

.control
* NUM from 0 to 120% of DEN in 2% steps, then from 0 to 4% in 0.2% steps
let top = 1.2*den_level
let increment = 0.02*den_level
let low_top = 0.04*den_level
let low_increment = 0.002*den_level
echo "" > model_divider.dat
let index = 0
foreach sweep 1 2
  if $sweep = 1
    dc inum 0 $&top $&increment
  else
    dc inum 0 $&low_top $&low_increment
  end
  let num_current = i(vnum_meter)
  let den_current = i(vden_meter)
  let out_current = i(vout_meter)
  let fs_current = i(vfs_meter)
  let unit_current = i(vunit_meter)
  let points = length(out_current)
  let point = 0
  while point < points
    let value = num_current[point]
    echo "point{$&index}_num $&value" >> model_divider.dat
    let value = den_current[point]
    echo "point{$&index}_den $&value" >> model_divider.dat
    let value = out_current[point]
    echo "point{$&index}_out $&value" >> model_divider.dat
    let value = fs_current[point]
    echo "point{$&index}_fs $&value" >> model_divider.dat
    let value = unit_current[point]
    echo "point{$&index}_unit $&value" >> model_divider.dat
    let point = point + 1
    let index = index + 1
  end
end
echo "points $&index" >> model_divider.dat
.endc
.end
