bias block at its working point, every output into its load

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE CURRENT WITH ITS SOURCE RESISTANCE
iref vdd iref 10u
rref vdd iref 100meg

* VRH, 20 OHM AND DECOUPLING
vrh vrh_source 0 1.5
rrh vrh_source vrh 20
crh vrh 0 100n

xbias vdd 0 iref vrh vy unit fs ibc ibm ibd karis_bias

* UNIT AND FS INTO THE ADC LOAD
* 50 kOhm and 1 pF of the kit each, as the output and the ADC reference see it.
vunit_meter unit unit_load 0
xunitload unit_load 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.3 mult=1
xcunitload unit_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7 mf=1 m=1
vfs_meter fs fs_load 0
xfsload fs_load 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.3 mult=1
xcfsload fs_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7 mf=1 m=1

* BLOCK BIAS INPUTS
* Fixed levels near the inputs of the receiving blocks, as conveyor_headroom holds them.
vibc ibc 0 1.0
vibm ibm 0 0.8
vibd ibd 0 0.8

.control
op

* FIGURES
let unit_ua = 1e6 * i(vunit_meter)
let fs_ua = 1e6 * i(vfs_meter)
let match_pct = 100 * abs(fs_ua / unit_ua - 1)
let ibc_ua = 1e6 * i(vibc)
let ibm_ua = 1e6 * i(vibm)
let ibd_ua = 1e6 * i(vibd)
let vy_v = v(vy)
echo "unit_ua = $&unit_ua"
echo "fs_ua = $&fs_ua"
echo "fs_unit_match_pct = $&match_pct"
echo "ibc_ua = $&ibc_ua"
echo "ibm_ua = $&ibm_ua"
echo "ibd_ua = $&ibd_ua"
echo "vy_v = $&vy_v"
.endc

.end
