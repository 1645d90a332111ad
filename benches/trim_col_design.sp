shrike-spot column loop trim codes 0 to 31, 1 nA spot centred over 200 pA

.include benches/col_loop.inc

Vgate GATEB VOUT 0
Vfb FB VOUT 0

.control
set num_threads=1
save VOUT

* One operating point a code, each from the nodesets
let vo = vector(32)
let index = 0
while index < 32
  alterparam code = $&index
  reset
  op
  let vo[index] = v(VOUT)
  let this = vo[index]
  echo "code $&index vout $&this"
  let index = index + 1
end

* The row core's direction: VOUT falls as the code rises.
let steps = (vo[0,30] - vo[1,31])*1e3
let range_up_mv = (vo[0] - vo[16])*1e3
let range_down_mv = (vo[16] - vo[31])*1e3
let step_mv = vecmax(abs(steps))
let step_least_mv = vecmin(steps)
let falling = 0
if step_least_mv > 0
  let falling = 1
end
print range_up_mv range_down_mv step_mv step_least_mv falling
.endc
.end
