conveyor loop gains by Tian double injection

* SUPPLIES AND REFERENCE
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
IREF 0 iref 10u
RREF iref 0 1meg

* BIAS AND CONVEYOR
xbias vddb 0 iref vrh vy unit fs ibc ibm ibd karis_bias
xdut vddc 0 x vy z ibc xs d ds karis_conveyor
VLINE x line 0
VUNIT unit 0 0.6
VFS fs 0 0.6
VIBM ibm 0 0.8
VIBD ibd 0 0.8
VZ z 0 0.8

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

* LOOP BREAKS
* Each loop is opened at its amplifier input, with the other loop closed. Run 1 injects a
* voltage and run 2 a current at the same point.
VSX x xm 0
VIX xm xs 0 AC {xloop*tvolt}
IIX 0 xm AC {xloop*(1-tvolt)}
VSD d dm 0
VID dm ds 0 AC {(1-xloop)*tvolt}
IID 0 dm AC {(1-xloop)*(1-tvolt)}

* READOUT GATE
* The bench servo sets the readout gate for a line current of {il}, sensed by VLINE between
* the conveyor and the lanes. The 1 F capacitor holds the gate still in the AC runs.
BSERVO pds 0 V = max(0, min(2.2, 1.2 + 1e6*({il} - i(vline))))
RSERVO pds pd 1
CSERVO pd 0 1

* WORKING POINT
* Taken from a tt operating point with 200 uA on the line.
.nodeset v(iref)=0.50 v(xbias.pg)=0.67 v(xbias.pc)=0.44 v(xbias.pb)=0.67 v(xbias.pr)=1.56 v(vy)=0.54
.nodeset v(xdut.bn)=0.58 v(ibc)=0.99 v(xdut.pt)=1.13 v(xdut.tp)=1.20 v(xdut.c6)=0.46 v(xdut.c7)=0.46
.nodeset v(xdut.a1)=1.24 v(xdut.gc)=1.13 v(x)=0.54 v(xdut.t2)=0.31 v(xdut.a2)=1.15 v(xdut.gp)=1.06 v(d)=0.99

.param il=100u xloop=1 tvolt=1

.control
set units = degrees
set pm_x = 1000
set pm_source = 1000
set fu_x = 1e12
set fu_source = 1e12
set hf_peak = -200

foreach loop 1 0
  foreach il 0 50u 100u 200u 260u 300u
    alterparam xloop = $loop
    alterparam il = $il
    alterparam tvolt = 1
    reset

* OPERATING POINT CHECK
* The AC runs linearize about this point, so a false one (line current off its target, X
* away from VY or a starved UNIT) stops the bench before any figure.
    op
    let miss = abs(i(vline) - $il) / 300e-6
    let unit_error = abs(i(vunit) - 10e-6) / 10e-6
    let x_off = abs(v(x) - v(vy)) / v(vy)
    if miss > 0.1
      echo "operating point check failed at $il: line current $&i(vline)"
      quit 1
    end
    if unit_error > 0.1
      echo "operating point check failed at $il: UNIT $&i(vunit)"
      quit 1
    end
    if x_off > 0.1
      echo "operating point check failed at $il: X $&v(x), VY $&v(vy)"
      quit 1
    end
    destroy all

    ac dec 40 10k 3G
    if $loop = 1
      let tv = -v(xm) / v(xs)
    else
      let tv = -v(dm) / v(ds)
    end
    set volt_plot = $curplot
    alterparam tvolt = 0
    reset
    ac dec 40 10k 3G
    if $loop = 1
      let ti = -i(vsx) / i(vix)
    else
      let ti = -i(vsd) / i(vid)
    end
    let tvv = {$volt_plot}.tv
    let gain = (tvv * ti - 1) / (tvv + ti + 2)
    let mag = db(gain)
    let phase = 180 + cph(gain)
    let f = frequency

* UNITY-GAIN CROSSINGS
* The margin is the worst over every downward crossing of 0 dB, and -999 when there is none.
    let n = length(mag)
    let k = 0
    let found = 0
    let fu = 0
    let pm = -999
    while k < n - 1
      if mag[k] >= 0
        if mag[k+1] < 0
          let w = mag[k] / (mag[k] - mag[k+1])
          let cross = phase[k] + w * (phase[k+1] - phase[k])
          if found = 0
            let fu = real(f[k]) + w * (real(f[k+1]) - real(f[k]))
            let pm = cross
          end
          let pm = min(pm, cross)
          let found = 1
        end
      end
      let k = k + 1
    end

* PEAK ABOVE THE CROSSOVER
* Resonances past three times the unity-gain frequency must stay below 0 dB.
    let k = 0
    let peak = -200
    while k < n
      if real(f[k]) > 3 * fu
        let peak = max(peak, mag[k])
      end
      let k = k + 1
    end
    if found = 0
      let peak = 200
    end
    let worst = max(peak, $hf_peak)
    set hf_peak = $&worst
    let dc = mag[0]
    echo "loop $loop at $il: dc $&dc dB, unity $&fu Hz, margin $&pm deg, peak past 3 fu $&peak dB"
    if $loop = 1
      let worst = min($pm_x, pm)
      set pm_x = $&worst
      let worst = min($fu_x, fu)
      set fu_x = $&worst
    else
      let worst = min($pm_source, pm)
      set pm_source = $&worst
      let worst = min($fu_source, fu)
      set fu_source = $&worst
    end
    destroy all
  end
end

* FIGURES
let worst = min($pm_x, $pm_source)
echo "pm_x_deg = $pm_x"
echo "pm_source_deg = $pm_source"
echo "phase_margin_deg = $&worst"
let fx = $fu_x / 1e6
let fs = $fu_source / 1e6
echo "fu_x_mhz = $&fx"
echo "fu_source_mhz = $&fs"
echo "hf_peak_db = $hf_peak"
.endc
.end
