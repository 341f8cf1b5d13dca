conveyor headroom and line regulation

* SUPPLIES AND REFERENCE
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
IREF 0 iref 10u
RREF iref 0 1meg

* BIAS AND CONVEYOR
xbias vddb 0 iref vrh vy unit fs ibc ibm ibd karis_bias
xdut vddc 0 x vy z ibc x d d karis_conveyor
VLINE x line 0
VUNIT unit 0 0.6
VFS fs 0 0.6
VIBM ibm 0 0.8
VIBD ibd 0 0.8
VZ z 0 {vz}

* LINE LOAD
* Lane 0 reads with its reset switches open and its node held by the bench. Lanes 1 to 3
* are idle, held at VRH by their reset switches. A 0.2 pF MIM stands for the line wire.
VDDL vddl 0 {vdd}
VSEL sel 0 {vdd}
VRH vrh 0 1.5
VRL vrl 0 1.1
xlane0 vddl 0 pd vrh vrl line sel sel sel 0 karis_lane
xlane1 vddl 0 pd1 vrh vrl line 0 sel 0 0 karis_lane
xlane2 vddl 0 pd2 vrh vrl line 0 sel 0 0 karis_lane
xlane3 vddl 0 pd3 vrh vrl line 0 sel 0 0 karis_lane
XWIRE line 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* READOUT GATE
* The bench servo moves the readout gate until the line carries exactly {il}. VLINE
* senses the line current between the conveyor and the lanes.
BSERVO pd 0 V = max(0, min(2.2, 1.2 + 1e6*({il} - i(vline))))

* WORKING POINT
* Taken from a tt operating point with 200 uA on the line.
.nodeset v(iref)=0.50 v(xbias.pg)=0.67 v(xbias.pc)=0.44 v(xbias.pb)=0.67 v(xbias.pr)=1.56 v(vy)=0.54
.nodeset v(xdut.bn)=0.58 v(ibc)=0.99 v(xdut.pt)=1.13 v(xdut.tp)=1.20 v(xdut.c6)=0.46 v(xdut.c7)=0.46
.nodeset v(xdut.a1)=1.24 v(xdut.gc)=1.13 v(x)=0.54 v(xdut.t2)=0.31 v(xdut.a2)=1.15 v(xdut.gp)=1.06 v(d)=0.99

.param il=286u vz=0.5

.control
set xerr_worst = 0
set xmove = 0
set gc_rail = 10000
set gp_rail = 10000
set il_miss = 0
set op_fail = 0

* LINE SWEEP AT BOTH Z LEVELS
foreach vz 0.5 1.1
  set xlow = 10
  set xhigh = -10
  foreach il 0 50u 100u 150u 200u 260u 286u 300u
    alterparam vz = $vz
    alterparam il = $il
    reset
    op

* OPERATING POINT CHECK
* A false operating point shows as a line current off its target, X away from VY or a
* starved UNIT, and must never give figures.
    let target = $il
    let miss = abs(i(vline) - target) / 300e-6
    let unit_error = abs(i(vunit) - 10e-6) / 10e-6
    let x_off = abs(v(x) - v(vy)) / v(vy)
    if miss > 0.1
      set op_fail = 1
    end
    if unit_error > 0.1
      set op_fail = 1
    end
    if x_off > 0.1
      set op_fail = 1
    end

    let xerr = 1000 * (v(x) - v(vy))
    let gc = v(xdut.gc)
    let gp = v(xdut.gp)
    let rail = v(vddc)
    let gcr = 1000 * min(gc, rail - gc)
    let gpr = 1000 * min(gp, rail - gp)
    let worst = max(abs(xerr), $xerr_worst)
    set xerr_worst = $&worst
    let worst = min(gcr, $gc_rail)
    set gc_rail = $&worst
    let worst = min(gpr, $gp_rail)
    set gp_rail = $&worst
    let worst = max(miss, $il_miss)
    set il_miss = $&worst
    if target >= 100e-6
      if target <= 260e-6
        let worst = min(v(x), $xlow)
        set xlow = $&worst
        let worst = max(v(x), $xhigh)
        set xhigh = $&worst
      end
    end
    if target = 260e-6
      let zerr = 100 * (i(vz) - target / 10) / (target / 10)
      if $vz = 0.5
        set zerr_low = $&zerr
      else
        set zerr_high = $&zerr
      end
    end
    if target = 0
      let idd = -1e6 * i(vddc)
      let iddb = -1e6 * i(vddb)
      let vy_now = v(vy)
      set idd_conveyor = $&idd
      set idd_bias = $&iddb
      set vy_level = $&vy_now
    end
    if target = 286e-6
      let conveyor_m1 = 1000 * (abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m1_a = $&conveyor_m1
      else
        let worst = min(conveyor_m1, $conveyor_m1_a)
        set conveyor_m1 = $&worst
      end
      let conveyor_m2 = 1000 * (abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m2_a = $&conveyor_m2
      else
        let worst = min(conveyor_m2, $conveyor_m2_a)
        set conveyor_m2 = $&worst
      end
      let conveyor_m28 = 1000 * (abs(@m.xdut.xm28.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm28.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m28_a = $&conveyor_m28
      else
        let worst = min(conveyor_m28, $conveyor_m28_a)
        set conveyor_m28 = $&worst
      end
      let conveyor_m3 = 1000 * (abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m3_a = $&conveyor_m3
      else
        let worst = min(conveyor_m3, $conveyor_m3_a)
        set conveyor_m3 = $&worst
      end
      let conveyor_m4 = 1000 * (abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m4_a = $&conveyor_m4
      else
        let worst = min(conveyor_m4, $conveyor_m4_a)
        set conveyor_m4 = $&worst
      end
      let conveyor_m5 = 1000 * (abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m5_a = $&conveyor_m5
      else
        let worst = min(conveyor_m5, $conveyor_m5_a)
        set conveyor_m5 = $&worst
      end
      let conveyor_m31 = 1000 * (abs(@m.xdut.xm31.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm31.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m31_a = $&conveyor_m31
      else
        let worst = min(conveyor_m31, $conveyor_m31_a)
        set conveyor_m31 = $&worst
      end
      let conveyor_m6 = 1000 * (abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m6_a = $&conveyor_m6
      else
        let worst = min(conveyor_m6, $conveyor_m6_a)
        set conveyor_m6 = $&worst
      end
      let conveyor_m7 = 1000 * (abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m7_a = $&conveyor_m7
      else
        let worst = min(conveyor_m7, $conveyor_m7_a)
        set conveyor_m7 = $&worst
      end
      let conveyor_m29 = 1000 * (abs(@m.xdut.xm29.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm29.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m29_a = $&conveyor_m29
      else
        let worst = min(conveyor_m29, $conveyor_m29_a)
        set conveyor_m29 = $&worst
      end
      let conveyor_m30 = 1000 * (abs(@m.xdut.xm30.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm30.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m30_a = $&conveyor_m30
      else
        let worst = min(conveyor_m30, $conveyor_m30_a)
        set conveyor_m30 = $&worst
      end
      let conveyor_m8 = 1000 * (abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m8_a = $&conveyor_m8
      else
        let worst = min(conveyor_m8, $conveyor_m8_a)
        set conveyor_m8 = $&worst
      end
      let conveyor_m9 = 1000 * (abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m9_a = $&conveyor_m9
      else
        let worst = min(conveyor_m9, $conveyor_m9_a)
        set conveyor_m9 = $&worst
      end
      let conveyor_m10 = 1000 * (abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m10_a = $&conveyor_m10
      else
        let worst = min(conveyor_m10, $conveyor_m10_a)
        set conveyor_m10 = $&worst
      end
      let conveyor_m26 = 1000 * (abs(@m.xdut.xm26.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm26.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m26_a = $&conveyor_m26
      else
        let worst = min(conveyor_m26, $conveyor_m26_a)
        set conveyor_m26 = $&worst
      end
      let conveyor_m27 = 1000 * (abs(@m.xdut.xm27.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm27.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m27_a = $&conveyor_m27
      else
        let worst = min(conveyor_m27, $conveyor_m27_a)
        set conveyor_m27 = $&worst
      end
      let conveyor_m11 = 1000 * (abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m11_a = $&conveyor_m11
      else
        let worst = min(conveyor_m11, $conveyor_m11_a)
        set conveyor_m11 = $&worst
      end
      let conveyor_m12 = 1000 * (abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set conveyor_m12_a = $&conveyor_m12
      else
        let worst = min(conveyor_m12, $conveyor_m12_a)
        set conveyor_m12 = $&worst
      end
      let conveyor_m13 = 1000 * (abs(@m.xdut.xm13.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m13_a = $&conveyor_m13
      else
        let worst = min(conveyor_m13, $conveyor_m13_a)
        set conveyor_m13 = $&worst
      end
      let conveyor_m14 = 1000 * (abs(@m.xdut.xm14.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm14.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m14_a = $&conveyor_m14
      else
        let worst = min(conveyor_m14, $conveyor_m14_a)
        set conveyor_m14 = $&worst
      end
      let conveyor_m15 = 1000 * (abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m15_a = $&conveyor_m15
      else
        let worst = min(conveyor_m15, $conveyor_m15_a)
        set conveyor_m15 = $&worst
      end
      let conveyor_m16 = 1000 * (abs(@m.xdut.xm16.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m16_a = $&conveyor_m16
      else
        let worst = min(conveyor_m16, $conveyor_m16_a)
        set conveyor_m16 = $&worst
      end
      let conveyor_m17 = 1000 * (abs(@m.xdut.xm17.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm17.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m17_a = $&conveyor_m17
      else
        let worst = min(conveyor_m17, $conveyor_m17_a)
        set conveyor_m17 = $&worst
      end
      let conveyor_m18 = 1000 * (abs(@m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m18_a = $&conveyor_m18
      else
        let worst = min(conveyor_m18, $conveyor_m18_a)
        set conveyor_m18 = $&worst
      end
      let conveyor_m19 = 1000 * (abs(@m.xdut.xm19.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm19.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m19_a = $&conveyor_m19
      else
        let worst = min(conveyor_m19, $conveyor_m19_a)
        set conveyor_m19 = $&worst
      end
      let conveyor_m20 = 1000 * (abs(@m.xdut.xm20.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm20.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m20_a = $&conveyor_m20
      else
        let worst = min(conveyor_m20, $conveyor_m20_a)
        set conveyor_m20 = $&worst
      end
      let conveyor_m21 = 1000 * (abs(@m.xdut.xm21.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm21.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m21_a = $&conveyor_m21
      else
        let worst = min(conveyor_m21, $conveyor_m21_a)
        set conveyor_m21 = $&worst
      end
      let conveyor_m22 = 1000 * (abs(@m.xdut.xm22.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm22.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m22_a = $&conveyor_m22
      else
        let worst = min(conveyor_m22, $conveyor_m22_a)
        set conveyor_m22 = $&worst
      end
      let conveyor_m23 = 1000 * (abs(@m.xdut.xm23.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm23.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m23_a = $&conveyor_m23
      else
        let worst = min(conveyor_m23, $conveyor_m23_a)
        set conveyor_m23 = $&worst
      end
      let conveyor_m24 = 1000 * (abs(@m.xdut.xm24.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm24.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m24_a = $&conveyor_m24
      else
        let worst = min(conveyor_m24, $conveyor_m24_a)
        set conveyor_m24 = $&worst
      end
      let conveyor_m25 = 1000 * (abs(@m.xdut.xm25.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm25.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set conveyor_m25_a = $&conveyor_m25
      else
        let worst = min(conveyor_m25, $conveyor_m25_a)
        set conveyor_m25 = $&worst
      end
      let bias_m1 = 1000 * (abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set bias_m1_a = $&bias_m1
      else
        let worst = min(bias_m1, $bias_m1_a)
        set bias_m1 = $&worst
      end
      let bias_m2 = 1000 * (abs(@m.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set bias_m2_a = $&bias_m2
      else
        let worst = min(bias_m2, $bias_m2_a)
        set bias_m2 = $&worst
      end
      let bias_m3 = 1000 * (abs(@m.xbias.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if $vz = 0.5
        set bias_m3_a = $&bias_m3
      else
        let worst = min(bias_m3, $bias_m3_a)
        set bias_m3 = $&worst
      end
      let bias_m4 = 1000 * (abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m4_a = $&bias_m4
      else
        let worst = min(bias_m4, $bias_m4_a)
        set bias_m4 = $&worst
      end
      let bias_m5 = 1000 * (abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m5_a = $&bias_m5
      else
        let worst = min(bias_m5, $bias_m5_a)
        set bias_m5 = $&worst
      end
      let bias_m6 = 1000 * (abs(@m.xbias.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m6_a = $&bias_m6
      else
        let worst = min(bias_m6, $bias_m6_a)
        set bias_m6 = $&worst
      end
      let bias_m7 = 1000 * (abs(@m.xbias.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m7_a = $&bias_m7
      else
        let worst = min(bias_m7, $bias_m7_a)
        set bias_m7 = $&worst
      end
      let bias_m9 = 1000 * (abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm9.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m9_a = $&bias_m9
      else
        let worst = min(bias_m9, $bias_m9_a)
        set bias_m9 = $&worst
      end
      let bias_m10 = 1000 * (abs(@m.xbias.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm10.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m10_a = $&bias_m10
      else
        let worst = min(bias_m10, $bias_m10_a)
        set bias_m10 = $&worst
      end
      let bias_m11 = 1000 * (abs(@m.xbias.xm11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm11.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m11_a = $&bias_m11
      else
        let worst = min(bias_m11, $bias_m11_a)
        set bias_m11 = $&worst
      end
      let bias_m12 = 1000 * (abs(@m.xbias.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm12.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m12_a = $&bias_m12
      else
        let worst = min(bias_m12, $bias_m12_a)
        set bias_m12 = $&worst
      end
      let bias_m13 = 1000 * (abs(@m.xbias.xm13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm13.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m13_a = $&bias_m13
      else
        let worst = min(bias_m13, $bias_m13_a)
        set bias_m13 = $&worst
      end
      let bias_m14 = 1000 * (abs(@m.xbias.xm14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm14.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m14_a = $&bias_m14
      else
        let worst = min(bias_m14, $bias_m14_a)
        set bias_m14 = $&worst
      end
      let bias_m15 = 1000 * (abs(@m.xbias.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm15.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m15_a = $&bias_m15
      else
        let worst = min(bias_m15, $bias_m15_a)
        set bias_m15 = $&worst
      end
      let bias_m16 = 1000 * (abs(@m.xbias.xm16.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm16.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m16_a = $&bias_m16
      else
        let worst = min(bias_m16, $bias_m16_a)
        set bias_m16 = $&worst
      end
      let bias_m17 = 1000 * (abs(@m.xbias.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm17.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m17_a = $&bias_m17
      else
        let worst = min(bias_m17, $bias_m17_a)
        set bias_m17 = $&worst
      end
      let bias_m18 = 1000 * (abs(@m.xbias.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm18.msky130_fd_pr__pfet_01v8[vdsat]))
      if $vz = 0.5
        set bias_m18_a = $&bias_m18
      else
        let worst = min(bias_m18, $bias_m18_a)
        set bias_m18 = $&worst
      end
    end
    destroy all
  end
  let move = 1000 * ($xhigh - $xlow)
  let worst = max(move, $xmove)
  set xmove = $&worst
end

if $op_fail = 1
  echo "operating point check failed: line current, X or UNIT off the working point"
  quit 1
end

* FIGURES
* M8 of the bias is the replica's MOS load and works in triode by design, so it is not a
* headroom device.
set margin_min = 10000
echo "conveyor_m1_mv = $conveyor_m1"
let worst = min($conveyor_m1, $margin_min)
set margin_min = $&worst
echo "conveyor_m2_mv = $conveyor_m2"
let worst = min($conveyor_m2, $margin_min)
set margin_min = $&worst
echo "conveyor_m28_mv = $conveyor_m28"
let worst = min($conveyor_m28, $margin_min)
set margin_min = $&worst
echo "conveyor_m3_mv = $conveyor_m3"
let worst = min($conveyor_m3, $margin_min)
set margin_min = $&worst
echo "conveyor_m4_mv = $conveyor_m4"
let worst = min($conveyor_m4, $margin_min)
set margin_min = $&worst
echo "conveyor_m5_mv = $conveyor_m5"
let worst = min($conveyor_m5, $margin_min)
set margin_min = $&worst
echo "conveyor_m31_mv = $conveyor_m31"
let worst = min($conveyor_m31, $margin_min)
set margin_min = $&worst
echo "conveyor_m6_mv = $conveyor_m6"
let worst = min($conveyor_m6, $margin_min)
set margin_min = $&worst
echo "conveyor_m7_mv = $conveyor_m7"
let worst = min($conveyor_m7, $margin_min)
set margin_min = $&worst
echo "conveyor_m29_mv = $conveyor_m29"
let worst = min($conveyor_m29, $margin_min)
set margin_min = $&worst
echo "conveyor_m30_mv = $conveyor_m30"
let worst = min($conveyor_m30, $margin_min)
set margin_min = $&worst
echo "conveyor_m8_mv = $conveyor_m8"
let worst = min($conveyor_m8, $margin_min)
set margin_min = $&worst
echo "conveyor_m9_mv = $conveyor_m9"
let worst = min($conveyor_m9, $margin_min)
set margin_min = $&worst
echo "conveyor_m10_mv = $conveyor_m10"
let worst = min($conveyor_m10, $margin_min)
set margin_min = $&worst
echo "conveyor_m26_mv = $conveyor_m26"
let worst = min($conveyor_m26, $margin_min)
set margin_min = $&worst
echo "conveyor_m27_mv = $conveyor_m27"
let worst = min($conveyor_m27, $margin_min)
set margin_min = $&worst
echo "conveyor_m11_mv = $conveyor_m11"
let worst = min($conveyor_m11, $margin_min)
set margin_min = $&worst
echo "conveyor_m12_mv = $conveyor_m12"
let worst = min($conveyor_m12, $margin_min)
set margin_min = $&worst
echo "conveyor_m13_mv = $conveyor_m13"
let worst = min($conveyor_m13, $margin_min)
set margin_min = $&worst
echo "conveyor_m14_mv = $conveyor_m14"
let worst = min($conveyor_m14, $margin_min)
set margin_min = $&worst
echo "conveyor_m15_mv = $conveyor_m15"
let worst = min($conveyor_m15, $margin_min)
set margin_min = $&worst
echo "conveyor_m16_mv = $conveyor_m16"
let worst = min($conveyor_m16, $margin_min)
set margin_min = $&worst
echo "conveyor_m17_mv = $conveyor_m17"
let worst = min($conveyor_m17, $margin_min)
set margin_min = $&worst
echo "conveyor_m18_mv = $conveyor_m18"
let worst = min($conveyor_m18, $margin_min)
set margin_min = $&worst
echo "conveyor_m19_mv = $conveyor_m19"
let worst = min($conveyor_m19, $margin_min)
set margin_min = $&worst
echo "conveyor_m20_mv = $conveyor_m20"
let worst = min($conveyor_m20, $margin_min)
set margin_min = $&worst
echo "conveyor_m21_mv = $conveyor_m21"
let worst = min($conveyor_m21, $margin_min)
set margin_min = $&worst
echo "conveyor_m22_mv = $conveyor_m22"
let worst = min($conveyor_m22, $margin_min)
set margin_min = $&worst
echo "conveyor_m23_mv = $conveyor_m23"
let worst = min($conveyor_m23, $margin_min)
set margin_min = $&worst
echo "conveyor_m24_mv = $conveyor_m24"
let worst = min($conveyor_m24, $margin_min)
set margin_min = $&worst
echo "conveyor_m25_mv = $conveyor_m25"
let worst = min($conveyor_m25, $margin_min)
set margin_min = $&worst
echo "bias_m1_mv = $bias_m1"
let worst = min($bias_m1, $margin_min)
set margin_min = $&worst
echo "bias_m2_mv = $bias_m2"
let worst = min($bias_m2, $margin_min)
set margin_min = $&worst
echo "bias_m3_mv = $bias_m3"
let worst = min($bias_m3, $margin_min)
set margin_min = $&worst
echo "bias_m4_mv = $bias_m4"
let worst = min($bias_m4, $margin_min)
set margin_min = $&worst
echo "bias_m5_mv = $bias_m5"
let worst = min($bias_m5, $margin_min)
set margin_min = $&worst
echo "bias_m6_mv = $bias_m6"
let worst = min($bias_m6, $margin_min)
set margin_min = $&worst
echo "bias_m7_mv = $bias_m7"
let worst = min($bias_m7, $margin_min)
set margin_min = $&worst
echo "bias_m9_mv = $bias_m9"
let worst = min($bias_m9, $margin_min)
set margin_min = $&worst
echo "bias_m10_mv = $bias_m10"
let worst = min($bias_m10, $margin_min)
set margin_min = $&worst
echo "bias_m11_mv = $bias_m11"
let worst = min($bias_m11, $margin_min)
set margin_min = $&worst
echo "bias_m12_mv = $bias_m12"
let worst = min($bias_m12, $margin_min)
set margin_min = $&worst
echo "bias_m13_mv = $bias_m13"
let worst = min($bias_m13, $margin_min)
set margin_min = $&worst
echo "bias_m14_mv = $bias_m14"
let worst = min($bias_m14, $margin_min)
set margin_min = $&worst
echo "bias_m15_mv = $bias_m15"
let worst = min($bias_m15, $margin_min)
set margin_min = $&worst
echo "bias_m16_mv = $bias_m16"
let worst = min($bias_m16, $margin_min)
set margin_min = $&worst
echo "bias_m17_mv = $bias_m17"
let worst = min($bias_m17, $margin_min)
set margin_min = $&worst
echo "bias_m18_mv = $bias_m18"
let worst = min($bias_m18, $margin_min)
set margin_min = $&worst
echo "margin_min_mv = $margin_min"
echo "x_error_mv = $xerr_worst"
echo "x_move_mv = $xmove"
echo "gc_rail_mv = $gc_rail"
echo "gp_rail_mv = $gp_rail"
echo "z_error_z05_pct = $zerr_low"
echo "z_error_z11_pct = $zerr_high"
echo "idd_conveyor_ua = $idd_conveyor"
echo "idd_bias_ua = $idd_bias"
echo "vy_v = $vy_level"
echo "line_current_miss = $il_miss"
.endc
.end
