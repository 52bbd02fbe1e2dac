* trim search, one operating point a bit, with the decision rule of the logic:
* a replica drop above the reference drop clears the trial bit
.control
let code = 0
alterparam c4=1
reset
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alterparam c4=0
else
  let code = code + 16
end
alterparam c3=1
reset
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alterparam c3=0
else
  let code = code + 8
end
alterparam c2=1
reset
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alterparam c2=0
else
  let code = code + 4
end
alterparam c1=1
reset
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alterparam c1=0
else
  let code = code + 2
end
alterparam c0=1
reset
op
let above = v(xlna.rep) - v(iref)
if above > 0
  alterparam c0=0
else
  let code = code + 1
end
alterparam hf=1
reset
print code
.endc
