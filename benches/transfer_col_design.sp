shrike-spot column loop transfer at code 16, 29 spot positions

.include benches/col_loop.inc

Vgate GATEB VOUT 0
Vfb FB VOUT 0

.control
set num_threads=1
save VOUT VREF STRHI STRLO POS

* Each position starts from the last one's solution.
dc Vpos 0 7 0.25
let position = v(POS)
let ideal = v(VREF)*0
let n = 0
repeat 8
  let spot = 1 - abs(position - n)
  let line = 200e-12 + 1e-9*(spot + abs(spot))/2
  let ideal = ideal + line*(-45e-3 + 90e-3*n/7)
  let n = n + 1
end
let background = 8*200e-12 + 1e-9
let ideal = v(VREF) + ideal/background
let vo = v(VOUT)
let error = (vo - ideal)*1e3
let index = 0
while index < length(error)
  let place = position[index]
  let vout = vo[index]
  let this = error[index]
  echo "position $&place vout $&vout error_mv $&this"
  let index = index + 1
end

let offset_mv = mean(error)
let error_mv = vecmax(abs(error - offset_mv))
let span = (v(STRHI) - v(STRLO))*1e3
let span_low_mv = vecmin(span)
let span_high_mv = vecmax(span)
print offset_mv error_mv span_low_mv span_high_mv
.endc
.end
