lna dc sweeps of copies of m1 and m3 about their operating points
.param m1_vgs=0.96 m1_vds=0.77 m1_vbs=-0.21 m3_vgs=0.99 m3_vds=0.37 m3_vbs=-0.11

* three offsets move the gates, drains and bodies of both copies together
vsweep offset 0 dc 0
vdrain_offset drain_offset 0 dc 0
vbody_offset body_offset 0 dc 0
vgate1 gate1 offset dc {m1_vgs}
vdrain1 drain1 drain_offset dc {m1_vds}
vbody1 body1 body_offset dc {m1_vbs}
vgate3 gate3 offset dc {m3_vgs}
vdrain3 drain3 drain_offset dc {m3_vds}
vbody3 body3 body_offset dc {m3_vbs}

.control
set wr_vecnames
set wr_singlescale

* gate and drain over +-50 mV in 5 mV steps, body over +-50 mV in 10 mV steps, one table a body step
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let body_step = 0.01 * $step - 0.05
  alter vbody_offset dc = $&body_step
  dc vsweep -0.05 0.05 0.005 vdrain_offset -0.05 0.05 0.005
  let gate = v(offset)
  let drain = v(drain_offset)
  let body = v(body_offset)
  let id_m1 = 0 - i(vdrain1)
  let id_m3 = 0 - i(vdrain3)
  wrdata sweep_{$step}.txt gate drain body id_m1 id_m3
end
.endc
.end
