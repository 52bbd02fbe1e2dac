lna dc sweeps of copies of m1 and m3 about their operating points
.param m1_vgs=0.96 m1_vds=0.77 m1_vbs=-0.21 m3_vgs=0.99 m3_vds=0.37 m3_vbs=-0.11

* one offset moves both gates, drains and bodies stay at their operating values
vsweep offset 0 dc 0
vgate1 gate1 offset dc {m1_vgs}
vdrain1 drain1 0 dc {m1_vds}
vbody1 body1 0 dc {m1_vbs}
vgate3 gate3 offset dc {m3_vgs}
vdrain3 drain3 0 dc {m3_vds}
vbody3 body3 0 dc {m3_vbs}

.control
set wr_vecnames
set wr_singlescale
dc vsweep -0.1 0.1 0.002
let id_m1 = 0 - i(vdrain1)
let id_m3 = 0 - i(vdrain3)
wrdata sweep.txt id_m1 id_m3
.endc
.end
