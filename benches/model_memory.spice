KARIS model block run: memories fed by the conveyor, tracking a 1.5 us ramp at five levels, into the divider
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
* Levels of the line current that the conveyor carries: the reset level, B's difference
* and C's, as in the channel at this corner (x_rst = I_rst, x_den = I_rst - I_ref). Each
* difference of B is written twice, first by a ramp that passes it as SB falls and goes
* on for 50 ns, as the node integrates until the reference switch closes, then by one
* that ends 600 ns early. When A tracks again after C, the line carries 2% more, which
* gives A's gate slope. A first slot at the working levels lets the bias and the cells
* settle and is not read.
.param x_rst=252u x_den=162u
.param d0={0.05*x_den} d1={0.325*x_den} d2={0.6*x_den} d3={0.875*x_den} d4={1.15*x_den}
.param c0={x_den} c1={0.97*x_den} c2={x_den} c3={0.98*x_den} c4={x_den}
.param c5={1.02*x_den} c6={x_den} c7={1.03*x_den} c8={x_den} c9={x_den}
.csparam x_rst={x_rst}
.csparam d0={d0} d1={d1} d2={d2} d3={d3} d4={d4}
.csparam c0={c0} c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8} c9={c9}

* SUPPLY, REFERENCE AND BIAS
* One karis_bias serves the conveyor, the memories and the divider, as in the channel.
vdd vdd 0 {vdd}
vrh vrh 0 1.5
iref vdd iref 10u
rref vdd iref 100meg
xbias vdd 0 iref vrh vy unit fs ibc ibm ibd karis_bias

* READOUT CURRENT INTO THE CONVEYOR
* ix stands for the selected readout, which sinks its current from the line. Slot k
* starts at 150 ns + k 4 us, as the sequencer counts from its reset.
ix line 0 pwl(0 {x_rst} 750n {x_rst} 2300n {x_rst-0.6*x_den*1550/1500} 2320n {x_rst-x_den}
+ 3100n {x_rst-x_den} 3120n {x_rst} 4150n {x_rst} 4151n {x_rst} 4750n {x_rst}
+ 6300n {x_rst-d0*1550/1500} 6320n {x_rst-c0} 7100n {x_rst-c0} 7120n {1.02*x_rst}
+ 8150n {1.02*x_rst} 8151n {x_rst} 8750n {x_rst} 9650n {x_rst-d0} 10300n {x_rst-d0}
+ 10320n {x_rst-c1} 11100n {x_rst-c1} 11120n {1.02*x_rst} 12150n {1.02*x_rst} 12151n {x_rst}
+ 12750n {x_rst} 14300n {x_rst-d1*1550/1500} 14320n {x_rst-c2} 15100n {x_rst-c2}
+ 15120n {1.02*x_rst} 16150n {1.02*x_rst} 16151n {x_rst} 16750n {x_rst} 17650n {x_rst-d1}
+ 18300n {x_rst-d1} 18320n {x_rst-c3} 19100n {x_rst-c3} 19120n {1.02*x_rst} 20150n {1.02*x_rst}
+ 20151n {x_rst} 20750n {x_rst} 22300n {x_rst-d2*1550/1500} 22320n {x_rst-c4} 23100n {x_rst-c4}
+ 23120n {1.02*x_rst} 24150n {1.02*x_rst} 24151n {x_rst} 24750n {x_rst} 25650n {x_rst-d2}
+ 26300n {x_rst-d2} 26320n {x_rst-c5} 27100n {x_rst-c5} 27120n {1.02*x_rst} 28150n {1.02*x_rst}
+ 28151n {x_rst} 28750n {x_rst} 30300n {x_rst-d3*1550/1500} 30320n {x_rst-c6} 31100n {x_rst-c6}
+ 31120n {1.02*x_rst} 32150n {1.02*x_rst} 32151n {x_rst} 32750n {x_rst} 33650n {x_rst-d3}
+ 34300n {x_rst-d3} 34320n {x_rst-c7} 35100n {x_rst-c7} 35120n {1.02*x_rst} 36150n {1.02*x_rst}
+ 36151n {x_rst} 36750n {x_rst} 38300n {x_rst-d4*1550/1500} 38320n {x_rst-c8} 39100n {x_rst-c8}
+ 39120n {1.02*x_rst} 40150n {1.02*x_rst} 40151n {x_rst} 40750n {x_rst} 41650n {x_rst-d4}
+ 42300n {x_rst-d4} 42320n {x_rst-c9} 43100n {x_rst-c9} 43120n {1.02*x_rst} 44150n {1.02*x_rst})
xconveyor vdd 0 line vy in ibc line conveyor_d conveyor_d karis_conveyor

* SEQUENCER
* The memories' phases come from the sequencer in d_cosim through its kit buffers, as in
* the channel. Only SA, SB, SC and OUT_EN are used.
.include $ROOT/spice/karis_sequencer_io.spice
vlogic vlogic 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 120n 0 121n {vdd})
vmode mode 0 0
xsequencer vlogic 0 clk rst_n mode rsth_n0 rsth_n1 rsth_n2 rsth_n3 rstl_n0 rstl_n1 rstl_n2 rstl_n3
+ sel0 sel1 sel2 sel3 sa sb sc oe lane0 lane1 strobe karis_sequencer_io

* MEMORIES INTO THE DIVIDER
* The meters read the memories' output currents; the divider and both current outputs
* see the channel's loads.
xdut vdd 0 in num den sa sb sc oe ibm in cd cd karis_memories
vnum_meter num num_divider 0
vden_meter den den_divider 0
xdivider vdd 0 num_divider den_divider unit out ibd karis_divider
vout_meter out out_load 0
xload out_load 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.3 mult=1
xcload out_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7 mf=1 m=1
vfs_meter fs fs_load 0
xfsload fs_load 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.3 mult=1
xcfsload fs_load 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24.7 mf=1 m=1

* WORKING POINT AT TT
.nodeset v(iref)=0.50 v(xbias.pg)=0.67 v(xbias.pc)=0.44 v(xbias.pb)=0.67 v(xbias.pr)=1.56 v(vy)=0.54
.nodeset v(xconveyor.bn)=0.58 v(ibc)=0.99 v(xconveyor.pt)=1.13 v(xconveyor.tp)=1.20
.nodeset v(xconveyor.c6)=0.46 v(xconveyor.c7)=0.46 v(xconveyor.a1)=1.24 v(xconveyor.gc)=1.13
.nodeset v(line)=0.54 v(xconveyor.t2)=0.31 v(xconveyor.a2)=1.15 v(xconveyor.gp)=1.06 v(conveyor_d)=0.99
.nodeset v(xdut.vbp)=0.53 v(xdut.vbj)=0.53 v(xdut.vcp)=0.37 v(in)=0.99 v(xdut.g_a)=0.99
.nodeset v(xdut.c_a)=1.2 v(cd)=0.49 v(xdut.j_a)=1.39

.control
save v(in) v(vdd) v(sb) i(vnum_meter) i(vden_meter) i(vout_meter) i(vfs_meter) xdut.g_a xdut.g_b xdut.g_c
tran 1n 44150n
meas tran supply find v(vdd) at=100n
let half = supply/2

* A must track at the end of its first phase.
meas tran in_start find v(in) at=690n
meas tran gate_start find v(xdut.g_a) at=690n
if abs(in_start - gate_start) > 10m
  echo "model_memory: A is not tracking IN at 690 ns ($&in_start V), no samples"
  quit 1
end

* EACH SLOT
* Read-back at the end of the output phase; each gate just before its cell opens and
* 80 ns after, and A's gate again while it tracks the higher level. SB reaches the
* memories later than the sequencer's clock edge at 2.1 us into the slot, by sb_delay.
echo "slots 10" > model_memory.dat
foreach slot 0 1 2 3 4 5 6 7 8 9
  let start = 150n + ($slot + 1)*4u
  let at = start + 3800n
  let until = start + 3975n
  meas tran read_num avg i(vnum_meter) from=$&at to=$&until
  meas tran read_den avg i(vden_meter) from=$&at to=$&until
  meas tran read_out avg i(vout_meter) from=$&at to=$&until
  meas tran read_fs avg i(vfs_meter) from=$&at to=$&until
  let at = start + 545n
  meas tran a_before find v(xdut.g_a) at=$&at
  let at = start + 630n
  meas tran a_after find v(xdut.g_a) at=$&at
  let at = start + 3900n
  meas tran a_late find v(xdut.g_a) at=$&at
  let at = start + 2000n
  meas tran sb_edge when v(sb)=$&half fall=1 td=$&at
  let sb_delay = sb_edge - start - 2100n
  let at = start + 2095n
  meas tran b_before find v(xdut.g_b) at=$&at
  let at = start + 2180n
  meas tran b_after find v(xdut.g_b) at=$&at
  let at = start + 2845n
  meas tran c_before find v(xdut.g_c) at=$&at
  let at = start + 2930n
  meas tran c_after find v(xdut.g_c) at=$&at
  echo "slot{$slot}_num $&read_num" >> model_memory.dat
  echo "slot{$slot}_den $&read_den" >> model_memory.dat
  echo "slot{$slot}_out $&read_out" >> model_memory.dat
  echo "slot{$slot}_full_scale $&read_fs" >> model_memory.dat
  echo "slot{$slot}_a_before $&a_before" >> model_memory.dat
  echo "slot{$slot}_a_after $&a_after" >> model_memory.dat
  echo "slot{$slot}_a_late $&a_late" >> model_memory.dat
  echo "slot{$slot}_sb_delay $&sb_delay" >> model_memory.dat
  echo "slot{$slot}_b_before $&b_before" >> model_memory.dat
  echo "slot{$slot}_b_after $&b_after" >> model_memory.dat
  echo "slot{$slot}_c_before $&c_before" >> model_memory.dat
  echo "slot{$slot}_c_after $&c_after" >> model_memory.dat
end

* WRITTEN LEVELS
echo "a_level $&x_rst" >> model_memory.dat
echo "a_late_level 1.02" >> model_memory.dat
echo "level0_b $&d0" >> model_memory.dat
echo "level1_b $&d1" >> model_memory.dat
echo "level2_b $&d2" >> model_memory.dat
echo "level3_b $&d3" >> model_memory.dat
echo "level4_b $&d4" >> model_memory.dat
echo "slot0_c $&c0" >> model_memory.dat
echo "slot1_c $&c1" >> model_memory.dat
echo "slot2_c $&c2" >> model_memory.dat
echo "slot3_c $&c3" >> model_memory.dat
echo "slot4_c $&c4" >> model_memory.dat
echo "slot5_c $&c5" >> model_memory.dat
echo "slot6_c $&c6" >> model_memory.dat
echo "slot7_c $&c7" >> model_memory.dat
echo "slot8_c $&c8" >> model_memory.dat
echo "slot9_c $&c9" >> model_memory.dat
.endc
.end
