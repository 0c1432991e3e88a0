* tune code register, held from .param code

* a code that is not a whole number from 0 to 15 makes ic 1/0, so ngspice stops
* with a MIF-ERROR on code_flop0 instead of wrapping it into four bits
.func code_bit(k) {(code == floor(code) && code >= 0 && code <= 15) ? floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1)) : 1/0}

* flops with no clock edge
.model code_hold d_pulldown
acode_hold code_hold code_hold

.model code_flop0 d_dff(ic={code_bit(0)})
.model code_flop1 d_dff(ic={code_bit(1)})
.model code_flop2 d_dff(ic={code_bit(2)})
.model code_flop3 d_dff(ic={code_bit(3)})
acode_flop0 code_hold code_hold NULL NULL code_state0 NULL code_flop0
acode_flop1 code_hold code_hold NULL NULL code_state1 NULL code_flop1
acode_flop2 code_hold code_hold NULL NULL code_state2 NULL code_flop2
acode_flop3 code_hold code_hold NULL NULL code_state3 NULL code_flop3

* pins code0 (lsb) to code3 (msb) at 0 V and the supply node vdd, as a register
* on the same supply would drive them through a step; the parameter vdd must
* still be set, so that a deck without a supply fails here
.param code_supply={vdd}
.model code_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5)
acode_dac [code_state0 code_state1 code_state2 code_state3] [code_level0 code_level1 code_level2 code_level3] code_dac
bcode_pin0 code0 0 v=v(code_level0)*v(vdd)
bcode_pin1 code1 0 v=v(code_level1)*v(vdd)
bcode_pin2 code2 0 v=v(code_level2)*v(vdd)
bcode_pin3 code3 0 v=v(code_level3)*v(vdd)

* the row's code as a node, for the pin check of bench/code_check.spice
bcode_value code_value 0 v=code
