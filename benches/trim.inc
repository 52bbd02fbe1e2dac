* trim search, one operating point a bit, with the decision rule of the logic:
* a replica drop above the reference drop clears the trial bit.
* each trial bit is set on its source with alter, which needs no new parse of the netlist, and
* alterparam keeps every bit that stays, and the half unit, for a later reset
.control
reset
let level = @ven[dc]
let code = 0
alter vc4 dc = level
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alter vc4 dc = 0
else
  alterparam c4=1
  let code = code + 16
end
alter vc3 dc = level
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alter vc3 dc = 0
else
  alterparam c3=1
  let code = code + 8
end
alter vc2 dc = level
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alter vc2 dc = 0
else
  alterparam c2=1
  let code = code + 4
end
alter vc1 dc = level
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alter vc1 dc = 0
else
  alterparam c1=1
  let code = code + 2
end
alter vc0 dc = level
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alter vc0 dc = 0
else
  alterparam c0=1
  let code = code + 1
end
alterparam hf=1
alter vhf dc = level
print code
.endc
