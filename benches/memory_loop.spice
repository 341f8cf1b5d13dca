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

.control
save all
let worst = 1000
let ugf_max = 0
let ugf_min = 1e12

* MEMORY TRANSISTOR AT J minus 18.4u
alter iz dc = -18.4u
alter @vis[acmag] = 1
alter @iis[acmag] = 0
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
meas ac ugf1 when tdb=0 fall=1
meas ac ph1 find tph at=ugf1
let pm1 = 180 + ph1
echo "loop s iin -18.4u pm = $&pm1 ugf = $&ugf1"
set p1 = $curplot
alter @iis[acmag] = 0
alter @vic[acmag] = 1
alter @iic[acmag] = 0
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
meas ac ugf2 when tdb=0 fall=1
meas ac ph2 find tph at=ugf2
let pm2 = 180 + ph2
echo "loop c iin -18.4u pm = $&pm2 ugf = $&ugf2"
set p2 = $curplot
alter @iic[acmag] = 0

* MEMORY TRANSISTOR AT J minus 10u
alter iz dc = -10u
alter @vis[acmag] = 1
alter @iis[acmag] = 0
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
meas ac ugf3 when tdb=0 fall=1
meas ac ph3 find tph at=ugf3
let pm3 = 180 + ph3
echo "loop s iin -10u pm = $&pm3 ugf = $&ugf3"
set p3 = $curplot
alter @iis[acmag] = 0
alter @vic[acmag] = 1
alter @iic[acmag] = 0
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
meas ac ugf4 when tdb=0 fall=1
meas ac ph4 find tph at=ugf4
let pm4 = 180 + ph4
echo "loop c iin -10u pm = $&pm4 ugf = $&ugf4"
set p4 = $curplot
alter @iic[acmag] = 0

* MEMORY TRANSISTOR AT J plus 0
alter iz dc = 0
alter @vis[acmag] = 1
alter @iis[acmag] = 0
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
meas ac ugf5 when tdb=0 fall=1
meas ac ph5 find tph at=ugf5
let pm5 = 180 + ph5
echo "loop s iin 0 pm = $&pm5 ugf = $&ugf5"
set p5 = $curplot
alter @iis[acmag] = 0
alter @vic[acmag] = 1
alter @iic[acmag] = 0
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
meas ac ugf6 when tdb=0 fall=1
meas ac ph6 find tph at=ugf6
let pm6 = 180 + ph6
echo "loop c iin 0 pm = $&pm6 ugf = $&ugf6"
set p6 = $curplot
alter @iic[acmag] = 0

* MEMORY TRANSISTOR AT J plus 10u
alter iz dc = 10u
alter @vis[acmag] = 1
alter @iis[acmag] = 0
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
meas ac ugf7 when tdb=0 fall=1
meas ac ph7 find tph at=ugf7
let pm7 = 180 + ph7
echo "loop s iin 10u pm = $&pm7 ugf = $&ugf7"
set p7 = $curplot
alter @iis[acmag] = 0
alter @vic[acmag] = 1
alter @iic[acmag] = 0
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
meas ac ugf8 when tdb=0 fall=1
meas ac ph8 find tph at=ugf8
let pm8 = 180 + ph8
echo "loop c iin 10u pm = $&pm8 ugf = $&ugf8"
set p8 = $curplot
alter @iic[acmag] = 0

* MEMORY TRANSISTOR AT J plus 20u
alter iz dc = 20u
alter @vis[acmag] = 1
alter @iis[acmag] = 0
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
meas ac ugf9 when tdb=0 fall=1
meas ac ph9 find tph at=ugf9
let pm9 = 180 + ph9
echo "loop s iin 20u pm = $&pm9 ugf = $&ugf9"
set p9 = $curplot
alter @iis[acmag] = 0
alter @vic[acmag] = 1
alter @iic[acmag] = 0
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
meas ac ugf10 when tdb=0 fall=1
meas ac ph10 find tph at=ugf10
let pm10 = 180 + ph10
echo "loop c iin 20u pm = $&pm10 ugf = $&ugf10"
set p10 = $curplot
alter @iic[acmag] = 0

* MEMORY TRANSISTOR AT J plus 28.6u
alter iz dc = 28.6u
alter @vis[acmag] = 1
alter @iis[acmag] = 0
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
meas ac ugf11 when tdb=0 fall=1
meas ac ph11 find tph at=ugf11
let pm11 = 180 + ph11
echo "loop s iin 28.6u pm = $&pm11 ugf = $&ugf11"
set p11 = $curplot
alter @iis[acmag] = 0
alter @vic[acmag] = 1
alter @iic[acmag] = 0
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
meas ac ugf12 when tdb=0 fall=1
meas ac ph12 find tph at=ugf12
let pm12 = 180 + ph12
echo "loop c iin 28.6u pm = $&pm12 ugf = $&ugf12"
set p12 = $curplot
alter @iic[acmag] = 0

* WORST OVER THE RANGE
setplot const
let found = 0
let worst = min(worst, {$p1}.pm1)
let found = found + 1 + 0*{$p1}.pm1
let ugf_max = max(ugf_max, {$p1}.ugf1)
let ugf_min = min(ugf_min, {$p1}.ugf1)
let worst = min(worst, {$p2}.pm2)
let found = found + 1 + 0*{$p2}.pm2
let worst = min(worst, {$p3}.pm3)
let found = found + 1 + 0*{$p3}.pm3
let ugf_max = max(ugf_max, {$p3}.ugf3)
let ugf_min = min(ugf_min, {$p3}.ugf3)
let worst = min(worst, {$p4}.pm4)
let found = found + 1 + 0*{$p4}.pm4
let worst = min(worst, {$p5}.pm5)
let found = found + 1 + 0*{$p5}.pm5
let ugf_max = max(ugf_max, {$p5}.ugf5)
let ugf_min = min(ugf_min, {$p5}.ugf5)
let worst = min(worst, {$p6}.pm6)
let found = found + 1 + 0*{$p6}.pm6
let worst = min(worst, {$p7}.pm7)
let found = found + 1 + 0*{$p7}.pm7
let ugf_max = max(ugf_max, {$p7}.ugf7)
let ugf_min = min(ugf_min, {$p7}.ugf7)
let worst = min(worst, {$p8}.pm8)
let found = found + 1 + 0*{$p8}.pm8
let worst = min(worst, {$p9}.pm9)
let found = found + 1 + 0*{$p9}.pm9
let ugf_max = max(ugf_max, {$p9}.ugf9)
let ugf_min = min(ugf_min, {$p9}.ugf9)
let worst = min(worst, {$p10}.pm10)
let found = found + 1 + 0*{$p10}.pm10
let worst = min(worst, {$p11}.pm11)
let found = found + 1 + 0*{$p11}.pm11
let ugf_max = max(ugf_max, {$p11}.ugf11)
let ugf_min = min(ugf_min, {$p11}.ugf11)
let worst = min(worst, {$p12}.pm12)
let found = found + 1 + 0*{$p12}.pm12
let ugf_max_mhz = ugf_max/1e6
let ugf_min_mhz = ugf_min/1e6
if found = 12
  echo "phase_margin_deg = $&worst"
else
  echo "memory_loop: $&found of 12 loop measurements found, no figure"
end
echo "sampling_ugf_min_mhz = $&ugf_min_mhz"
echo "sampling_ugf_max_mhz = $&ugf_max_mhz"
.endc
.end
