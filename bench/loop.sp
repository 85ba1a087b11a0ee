* loop: phase margin of the input block's regulation loops by Tian's two injections
.include ../ip/inblock.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 inject=1

* SUPPLY
vsup vdd 0 {vdd}

* SURROUNDINGS
* Each case opens one loop at gpo/gpi or gno/gni and brings it out, and the other loop stays closed.
.subckt ploop vdd vss go gi cm=0.6 dm=0
vinp sp vss {cm+dm/2}
vinn sn vss {cm-dm/2}
rinp sp inp 1k
rinn sn inn 1k
iib vdd ib 1u
rib vdd ib 100meg
XNd iaudio iaudio vss vss sg13_lv_nmos w=10u l=18u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cosp osp vss 3f
cosn osn vss 3f
xcore vdd vss inp inn ib osp osn iaudio go gi gn gn inblock_core
.ends ploop

.subckt nloop vdd vss go gi cm=0.6 dm=0
vinp sp vss {cm+dm/2}
vinn sn vss {cm-dm/2}
rinp sp inp 1k
rinn sn inn 1k
iib vdd ib 1u
rib vdd ib 100meg
XNd iaudio iaudio vss vss sg13_lv_nmos w=10u l=18u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
cosp osp vss 3f
cosn osn vss 3f
xcore vdd vss inp inn ib osp osn iaudio gp gp go gi inblock_core
.ends nloop

* CASES
* -0.5, 0 and +0.5 V differential at 0.6 V, then 0.55 and 0.65 V common mode, for each loop
x1 vdd 0 go1 gi1 ploop cm=0.6 dm=-0.5
x2 vdd 0 go2 gi2 ploop cm=0.6 dm=0
x3 vdd 0 go3 gi3 ploop cm=0.6 dm=0.5
x4 vdd 0 go4 gi4 ploop cm=0.55 dm=0
x5 vdd 0 go5 gi5 ploop cm=0.65 dm=0
x6 vdd 0 go6 gi6 nloop cm=0.6 dm=-0.5
x7 vdd 0 go7 gi7 nloop cm=0.6 dm=0
x8 vdd 0 go8 gi8 nloop cm=0.6 dm=0.5
x9 vdd 0 go9 gi9 nloop cm=0.55 dm=0
x10 vdd 0 go10 gi10 nloop cm=0.65 dm=0

* PROBES
* A series voltage and a shunt current injection at each break, one kind in each run (inject = 1, then 0)
vbreak1 gi1 go1 dc 0 ac {inject}
ibreak1 0 go1 dc 0 ac {1-inject}
vbreak2 gi2 go2 dc 0 ac {inject}
ibreak2 0 go2 dc 0 ac {1-inject}
vbreak3 gi3 go3 dc 0 ac {inject}
ibreak3 0 go3 dc 0 ac {1-inject}
vbreak4 gi4 go4 dc 0 ac {inject}
ibreak4 0 go4 dc 0 ac {1-inject}
vbreak5 gi5 go5 dc 0 ac {inject}
ibreak5 0 go5 dc 0 ac {1-inject}
vbreak6 gi6 go6 dc 0 ac {inject}
ibreak6 0 go6 dc 0 ac {1-inject}
vbreak7 gi7 go7 dc 0 ac {inject}
ibreak7 0 go7 dc 0 ac {1-inject}
vbreak8 gi8 go8 dc 0 ac {inject}
ibreak8 0 go8 dc 0 ac {1-inject}
vbreak9 gi9 go9 dc 0 ac {inject}
ibreak9 0 go9 dc 0 ac {1-inject}
vbreak10 gi10 go10 dc 0 ac {inject}
ibreak10 0 go10 dc 0 ac {1-inject}

.control
set num_threads=1
ac dec 40 1 100meg
alterparam inject=0
reset
ac dec 40 1 100meg

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage run (ac1), Ti from the current run (ac2)
foreach k 1 2 3 4 5 6 7 8 9 10
  let tv = -ac1.go$k/ac1.gi$k
  let ti = -(1 + i(vbreak$k))/i(vbreak$k)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fc when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=$&fc
  let phase_margin_deg = 180 + phase_deg
  let crossover_khz = fc/1000
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "crossover_khz = $&crossover_khz"
end

* batch mode would run the analysis again after this block
quit
.endc
.end
