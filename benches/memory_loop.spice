memory loop gain while cell A samples, sampling and cascode loops, Middlebrook double injection
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsrc src 0 {vdd}
ibm src ibm 10u
rbm src ibm 1meg

* CONVEYOR Z OUTPUT MODEL
iz 0 in 0
rz in 0 10meg
cz in 0 0.2p

* CONTROLS, A TRACKS
vsa sa 0 {vdd}
vsb sb 0 0
vsc sc 0 0
voe oe 0 0

* DIVIDER INPUTS
vnum num 0 0.75
vden den 0 0.80

* SAMPLING LOOP BREAK, LOOP_S IS THE LOOP INPUT
vis ls ms dc 0 ac 0
vms ms in 0
iis 0 ms dc 0 ac 0

* CASCODE LOOP BREAK, CASC_G IS THE LOOP INPUT
vic cg mc dc 0 ac 0
vmc mc cd 0
iic 0 mc dc 0 ac 0

xdut vdd 0 in num den sa sb sc oe ibm ls cd cg karis_memories

* CELL A REPLICA
* A kit copy of M1a takes the cell's terminal voltages through unity VCVSs, so the
* working-point check reads the same on an extraction.
ed_m1a d_m1a 0 cd 0 1
eg_m1a g_m1a 0 xdut.g_a 0 1
xrep_m1a d_m1a g_m1a 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1

* WORKING POINT AT TT
.nodeset v(xdut.vbp)=0.53 v(xdut.vbj)=0.53 v(xdut.vcp)=0.37 v(in)=0.95 v(xdut.g_a)=0.95
.nodeset v(xdut.c_a)=1.2 v(cd)=0.49 v(xdut.j_a)=1.39

.control
set worst = 1000
set ugf_max = 0
set ugf_min = 1e12
set found = 0
set checked = 0

* A has no J, so its memory transistor carries the input alone. The sweep runs from 5 uA,
* below the least that B or C holds (J less 1.15 times full scale), to 28.6 uA, 1.1 times
* the largest line current over N, so it covers every cell's sampling loop.
foreach iin 5u 8u 12u 17u 22u 28.6u
  alter iz dc = $iin
  alter @vis[acmag] = 0
  alter @iis[acmag] = 0
  alter @vic[acmag] = 0
  alter @iic[acmag] = 0

  * The memory must carry the input, with its sampling switch closed.
  op
  let miss = abs(@m.xrep_m1a.msky130_fd_pr__nfet_01v8_lvt[id] - $iin)/$iin
  let gap = abs(v(xdut.g_a) - v(in))
  if miss < 0.1
    if gap < 10m
      let count = $checked + 1
      set checked = "$&count"
    end
  end

  * SAMPLING LOOP
  alter @vis[acmag] = 1
  ac dec 20 1k 10g
  let tv = -v(ms)/v(ls)
  set vplot = $curplot
  alter @vis[acmag] = 0
  alter @iis[acmag] = 1
  ac dec 20 1k 10g
  let ti = -i(vms)/i(vis)
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  meas ac ph find tph at=ugf
  let pm = 180 + ph
  echo "loop s iin $iin pm = $&pm ugf = $&ugf"
  let value = min(pm, $worst)
  set worst = "$&value"
  let value = max(ugf, $ugf_max)
  set ugf_max = "$&value"
  let value = min(ugf, $ugf_min)
  set ugf_min = "$&value"
  let count = $found + 1 + 0*pm
  set found = "$&count"
  alter @iis[acmag] = 0

  * CASCODE LOOP
  alter @vic[acmag] = 1
  ac dec 20 1k 10g
  let tv = -v(mc)/v(cg)
  set vplot = $curplot
  alter @vic[acmag] = 0
  alter @iic[acmag] = 1
  ac dec 20 1k 10g
  let ti = -i(vmc)/i(vic)
  let tvv = {$vplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  meas ac ph find tph at=ugf
  let pm = 180 + ph
  echo "loop c iin $iin pm = $&pm ugf = $&ugf"
  let value = min(pm, $worst)
  set worst = "$&value"
  let count = $found + 1 + 0*pm
  set found = "$&count"
  alter @iic[acmag] = 0
end

* WORST OVER THE RANGE
let ugf_max_mhz = $ugf_max/1e6
let ugf_min_mhz = $ugf_min/1e6
if $found = 12
  if $checked = 6
    echo "phase_margin_deg = $worst"
  else
    echo "memory_loop: $checked of 6 operating points are the working one, no figure"
  end
else
  echo "memory_loop: $found of 12 loop measurements found, no figure"
end
echo "sampling_ugf_min_mhz = $&ugf_min_mhz"
echo "sampling_ugf_max_mhz = $&ugf_max_mhz"
.endc
.end
