divider transfer at small inputs and settling from the start of the output phase
* SUPPLY AND BIAS
* Every copy of the divider has its own karis_bias, so UNIT and IBD see the real
* output compliance. The bias runs from src so that idd is the divider's alone, and
* its conveyor and memory outputs are held at 0.6 V.
vdd vdd 0 {vdd}
vsrc src 0 {vdd}
iref src iref 10u
rref src iref 100meg
xbias src 0 iref src vy unit fs ibc ibm ibd karis_bias
vibc ibc 0 0.6
vibm ibm 0 0.6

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

* The UNIT meter gives the current that MUNIT carries at DC, in either view.
vunit unit unit_dut 0
xdut vdd 0 num den unit_dut out ibd karis_divider

* HEADROOM REPLICAS
* Kit copies of the loop and cascode devices take the terminal voltages of the DUT's
* through unity VCVSs, so their V_DSAT can be read on an extraction too.
ed_unit d_unit 0 xdut.xu 0 1
eg_unit g_unit 0 den 0 1
es_unit s_unit 0 xdut.s 0 1
xrep_unit d_unit g_unit s_unit 0 sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
ed_out d_out 0 xdut.xo 0 1
eg_out g_out 0 num 0 1
es_out s_out 0 xdut.s 0 1
xrep_out d_out g_out s_out 0 sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
ed_cu d_cu 0 unit 0 1
eg_cu g_cu 0 ibd 0 1
es_cu s_cu 0 xdut.xu 0 1
xrep_cu d_cu g_cu s_cu 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
ed_co d_co 0 xdut.o 0 1
eg_co g_co 0 ibd 0 1
es_co s_co 0 xdut.xo 0 1
xrep_co d_co g_co s_co 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1

* SETTLING COPIES
* Before the output phase the memories keep 1 uA in each input; at 1 us the stored
* currents replace it. The cold copy starts from no input current for comparison.
vdd2 vdd2 0 {vdd}
iref2 vdd2 iref2 10u
rref2 vdd2 iref2 100meg
xbias2 vdd2 0 iref2 vdd2 vy2 unit2 fs2 ibc2 ibm2 ibd2 karis_bias
vibc2 ibc2 0 0.6
vibm2 ibm2 0 0.6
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
iref3 vdd3 iref3 10u
rref3 vdd3 iref3 100meg
xbias3 vdd3 0 iref3 vdd3 vy3 unit3 fs3 ibc3 ibm3 ibd3 karis_bias
vibc3 ibc3 0 0.6
vibm3 ibm3 0 0.6
inum3 vdd3 num3 pwl(0 0 1u 0 1.002u 0.8u)
iden3 vdd3 den3 pwl(0 0 1u 0 1.002u 16u)
rnum3 num3 0 100meg
rden3 den3 0 100meg
cnum3 num3 0 0.1p
cden3 den3 0 0.1p
xrload3 out3 0 0 sky130_fd_pr__res_high_po W=1 L=150 mult=1
xcload3 out3 0 sky130_fd_pr__cap_mim_m3_1 W=22.6 L=22.6 MF=1
xdut3 vdd3 0 num3 den3 unit3 out3 ibd3 karis_divider

* BIAS OUTPUT COMPLIANCE
* UNIT and IBD of this copy are swept to find where their current falls by 1%. The
* sweep runs to 2 V at every corner, past VDD, so that the falling edge is always crossed.
vdd4 vdd4 0 {vdd}
iref4 vdd4 iref4 10u
rref4 vdd4 iref4 100meg
xbias4 vdd4 0 iref4 vdd4 vy4 unit4 fs4 ibc4 ibm4 ibd4 karis_bias
vibc4 ibc4 0 0.6
vibm4 ibm4 0 0.6
vunit4 unit4 0 0.5
vibd4 ibd4 0 0.5

.control
* Errors are in percent of the UNIT current that MUNIT carries, as in the frame.
let ifs = 10u
let unit_high = 0
let ibd_high = 0
let headroom = 10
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
    let ifs = i(vunit)
    let err = (i(vsense) - ifs*$pct/100)/ifs*100
    echo "den $den pct $pct err_pct = $&err"
    let worst = max(worst, abs(err))
    let unit_high = max(unit_high, v(unit))
    let ibd_high = max(ibd_high, v(ibd))

    * V_DS over V_DSAT of the two stacks, MUNIT and MCU, MOUT and MCO
    let margin_unit = @m.xrep_unit.msky130_fd_pr__nfet_01v8[vds] - @m.xrep_unit.msky130_fd_pr__nfet_01v8[vdsat]
    let margin_out = @m.xrep_out.msky130_fd_pr__nfet_01v8[vds] - @m.xrep_out.msky130_fd_pr__nfet_01v8[vdsat]
    let margin_cu = @m.xrep_cu.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_cu.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let margin_co = @m.xrep_co.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep_co.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let headroom = min(min(headroom, margin_unit), min(margin_out, min(margin_cu, margin_co)))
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
let ifs = i(vunit)
let err5 = (i(vsense) - ifs*0.05)/ifs*100
let band = 0.0025*ifs*rload
let idd_ua = idd*1e6
echo "max_error_pct = $&worst"
echo "error_5pct_pct = $&err5"
echo "idd_ua = $&idd_ua"
let headroom_mv = headroom*1e3
echo "headroom_mv = $&headroom_mv"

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

* COMPLIANCE OF UNIT AND IBD
dc vunit4 0.2 2 5m
meas dc unit_nominal find i(vunit4) at=0.5
let unit_floor = 0.99*unit_nominal
meas dc unit_limit when i(vunit4)=$&unit_floor cross=last
let unit_margin_mv = (unit_limit - unit_high)*1e3
echo "unit_high_v = $&unit_high"
echo "unit_margin_mv = $&unit_margin_mv"
dc vibd4 0.2 2 5m
meas dc ibd_nominal find i(vibd4) at=0.5
let ibd_floor = 0.99*ibd_nominal
meas dc ibd_limit when i(vibd4)=$&ibd_floor cross=last
let ibd_margin_mv = (ibd_limit - ibd_high)*1e3
echo "ibd_margin_mv = $&ibd_margin_mv"
.endc
.end
