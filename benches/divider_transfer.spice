divider transfer at small inputs and settling from the start of the output phase
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsrc src 0 {vdd}
ibd src ibd 10u
rbd src ibd 20meg
iunit src unit 10u
runit src unit 20meg

* MEMORY OUTPUTS
inum src num 0
iden src den 16u
rnum num 0 100meg
rden den 0 100meg
cnum num 0 0.1p
cden den 0 0.1p

* ADC LOAD, 50 KOHM AND 1 PF
vsense out load 0
xrload load 0 0 sky130_fd_pr__res_high_po W=1 L=150 mult=1
xcload load 0 sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1

xdut vdd 0 num den unit out ibd karis_divider

* SETTLING COPIES
* Before the output phase the memories keep 1 uA in each input; at 1 us the stored
* currents replace it. The cold copy starts from no input current for comparison.
vdd2 vdd2 0 {vdd}
ibd2 vdd2 ibd2 10u
rbd2 vdd2 ibd2 20meg
iunit2 vdd2 unit2 10u
runit2 vdd2 unit2 20meg
inum2 vdd2 num2 pwl(0 1u 1u 1u 1.002u 0.8u)
iden2 vdd2 den2 pwl(0 1u 1u 1u 1.002u 16u)
rnum2 num2 0 100meg
rden2 den2 0 100meg
cnum2 num2 0 0.1p
cden2 den2 0 0.1p
xrload2 out2 0 0 sky130_fd_pr__res_high_po W=1 L=150 mult=1
xcload2 out2 0 sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1
xdut2 vdd2 0 num2 den2 unit2 out2 ibd2 karis_divider

vdd3 vdd3 0 {vdd}
ibd3 vdd3 ibd3 10u
rbd3 vdd3 ibd3 20meg
iunit3 vdd3 unit3 10u
runit3 vdd3 unit3 20meg
inum3 vdd3 num3 pwl(0 0 1u 0 1.002u 0.8u)
iden3 vdd3 den3 pwl(0 0 1u 0 1.002u 16u)
rnum3 num3 0 100meg
rden3 den3 0 100meg
cnum3 num3 0 0.1p
cden3 den3 0 0.1p
xrload3 out3 0 0 sky130_fd_pr__res_high_po W=1 L=150 mult=1
xcload3 out3 0 sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1
xdut3 vdd3 0 num3 den3 unit3 out3 ibd3 karis_divider

.control
let ifs = 10u
let worst = 0
let idd = 0
let rload = 0
let err5 = 0
let band = 0

* TRANSFER, NUM IN PERCENT OF DEN
foreach den 8u 16u 18.4u
  alter iden dc = $den
  foreach pct 0 1 2.5 5 7.5 10 25 50 75 100 115
    let inum_val = $den*$pct/100
    alter inum dc = inum_val
    op
    let err = (i(vsense) - ifs*$pct/100)/ifs*100
    echo "den $den pct $pct err_pct = $&err"
    let worst = max(worst, abs(err))
  end
end

* FULL SCALE AND 5 PERCENT AT THE NOMINAL DEN
alter iden dc = 16u
alter inum dc = 16u
op
let idd = -i(vdd)
let rload = v(out)/i(vsense)
alter inum dc = 0.8u
op
let err5 = (i(vsense) - ifs*0.05)/ifs*100
let band = 0.0025*ifs*rload
let idd_ua = idd*1e6
echo "max_error_pct = $&worst"
echo "error_5pct_pct = $&err5"
echo "idd_ua = $&idd_ua"

* SETTLING AT 5 PERCENT
alter inum dc = 0
alter iden dc = 0
tran 1n 3u
meas tran final2 avg v(out2) from=2.8u to=3u
meas tran final3 avg v(out3) from=2.8u to=3u
let dev2 = abs(v(out2) - final2)
let dev3 = abs(v(out3) - final3)
meas tran tset2 when dev2=band cross=last
meas tran tset3 when dev3=band cross=last
let settle_ns = (tset2 - 1u)*1e9
let settle_cold_ns = (tset3 - 1u)*1e9
echo "settle_ns = $&settle_ns"
echo "settle_cold_ns = $&settle_cold_ns"
.endc
.end
