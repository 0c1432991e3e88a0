* included inside a control block after a transient: the four code pins must
* hold the code of the row, 0 V or the supply within 10 mV, at the last point;
* written out pin by pin, because a foreach here would hide the loop
* variable of the deck around it
let code_now = code_value[length(code_value) - 1]
let code_supply_now = v(vdd)[length(v(vdd)) - 1]
let code_bit0 = code_now - 2*floor(code_now/2)
let code_bit1 = floor(code_now/2) - 2*floor(code_now/4)
let code_bit2 = floor(code_now/4) - 2*floor(code_now/8)
let code_bit3 = floor(code_now/8) - 2*floor(code_now/16)
let code_wrong = 0
if abs(v(code0)[length(v(code0)) - 1] - code_bit0*code_supply_now) > 0.01
  let code_wrong = 1
end
if abs(v(code1)[length(v(code1)) - 1] - code_bit1*code_supply_now) > 0.01
  let code_wrong = 1
end
if abs(v(code2)[length(v(code2)) - 1] - code_bit2*code_supply_now) > 0.01
  let code_wrong = 1
end
if abs(v(code3)[length(v(code3)) - 1] - code_bit3*code_supply_now) > 0.01
  let code_wrong = 1
end
if code_wrong = 1
  echo Error: the code pins do not hold code $&code_now
  quit 1
end
echo code pins hold code $&code_now
