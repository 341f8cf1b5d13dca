* Supplies, references, photodiodes and load around the channel, shared by every bench of it

.include $ROOT/spice/karis_channel.spice

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE LEVELS, 20 OHM AND DECOUPLING
vrh vrh_source 0 1.5
rrh vrh_source vrh 20
crh vrh 0 100n
vrl vrl_source 0 1.1
rrl vrl_source vrl 20
crl vrl 0 100n

* REFERENCE CURRENT WITH ITS SOURCE RESISTANCE
iref vdd iref 10u
rref vdd iref 100meg

* RANGE PIN
vwide wide_source 0 {wide*vdd}
rwide wide_source wide 1k

* PHOTODIODES
* Bench model: 0.2 pF here, and a photocurrent source in each bench that flows for the whole run.
cpd0 pd0 0 0.2p
cpd1 pd1 0 0.2p
cpd2 pd2 0 0.2p
cpd3 pd3 0 0.2p

* MONITOR ADC INPUT
* 50 kOhm and 1 pF of the kit; the 0 V source reads the output current.
vout_meter out out_load 0
xload out_load 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.3 mult=1
xcload out_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7 mf=1 m=1

* ADC REFERENCE INPUT
* The full-scale copy meets the same load as the output, as a ratiometric ADC's reference.
vfs_meter fs fs_load 0
xfsload fs_load 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.3 mult=1
xcfsload fs_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7 mf=1 m=1
