* tune code register, stepped through a sequence of codes

* the register starts at code start and is clocked to code to1 at time at1,
* then to to2 at at2 and so on; the pins change at each clock edge with
* edges of edge. Every parameter defaults to -1, so an instance that leaves
* one out stops ngspice at the check below.
.subckt code_steps code0 code1 code2 code3 code_value vdd
+ start=-1 at1=-1 to1=-1 at2=-1 to2=-1 at3=-1 to3=-1 at4=-1 to4=-1 at5=-1 to5=-1 edge=-1
.func code_whole(value) {value == floor(value) && value >= 0 && value <= 15}
.func code_bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}
.param setup=10u lag={3n + 1p}

* codes that are not whole numbers from 0 to 15, times that do not rise by
* more than 2 setup each, or an edge that is not above 0 and at most a
* tenth of setup make 1/0, so ngspice stops here. The tests are multiplied,
* since ngspice 45 expands only the first .func call of an expression that
* joins calls with &&.
.param steps_fit={(code_whole(start)*code_whole(to1)*code_whole(to2)*code_whole(to3)*code_whole(to4)*code_whole(to5)
+ *(at1 > 2*setup)*(at2 > at1 + 2*setup)*(at3 > at2 + 2*setup)*(at4 > at3 + 2*setup)*(at5 > at4 + 2*setup)
+ *(edge > 0)*(edge <= setup/10)) ? 1 : 1/0}

* data word and clock
* the word moves setup ahead of each clock edge, so that the flops find the
* new code settled at the edge
vword word 0 pwl(0 {start} {at1 - setup} {start} {at1 - setup + 1n} {to1} {at2 - setup} {to1} {at2 - setup + 1n} {to2}
+ {at3 - setup} {to2} {at3 - setup + 1n} {to3} {at4 - setup} {to3} {at4 - setup + 1n} {to4}
+ {at5 - setup} {to4} {at5 - setup + 1n} {to5})
bdata0 data0 0 v=code_bit(v(word), 0)
bdata1 data1 0 v=code_bit(v(word), 1)
bdata2 data2 0 v=code_bit(v(word), 2)
bdata3 data3 0 v=code_bit(v(word), 3)

* the pins' edges start lag after each clock edge, which rises in 1 ps: a
* run of the register alone put them 3 ns after it, of which the delays of
* adc_bridge and of the flops give 1 ns each. The clock holds
* corners at both ends of each edge, because the extracted block's
* transient stopped on a time step too small at code changes whose edges
* started between time points.
vclock clock 0 pwl(0 0 {at1} 0 {at1 + 1p} {steps_fit} {at1 + lag} 1 {at1 + lag + edge} 1 {at1 + lag + edge + 1p} 0
+ {at2} 0 {at2 + 1p} 1 {at2 + lag} 1 {at2 + lag + edge} 1 {at2 + lag + edge + 1p} 0
+ {at3} 0 {at3 + 1p} 1 {at3 + lag} 1 {at3 + lag + edge} 1 {at3 + lag + edge + 1p} 0
+ {at4} 0 {at4 + 1p} 1 {at4 + lag} 1 {at4 + lag + edge} 1 {at4 + lag + edge + 1p} 0
+ {at5} 0 {at5 + 1p} 1 {at5 + lag} 1 {at5 + lag + edge} 1 {at5 + lag + edge + 1p} 0)
.model code_sense adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1n fall_delay=1n)
acode_sense [clock data0 data1 data2 data3] [clock_bit data_bit0 data_bit1 data_bit2 data_bit3] code_sense

* flops, clocked at each change
.model code_flop0 d_dff(clk_delay=1n ic={code_bit(start, 0)})
.model code_flop1 d_dff(clk_delay=1n ic={code_bit(start, 1)})
.model code_flop2 d_dff(clk_delay=1n ic={code_bit(start, 2)})
.model code_flop3 d_dff(clk_delay=1n ic={code_bit(start, 3)})
acode_flop0 data_bit0 clock_bit NULL NULL state0 NULL code_flop0
acode_flop1 data_bit1 clock_bit NULL NULL state1 NULL code_flop1
acode_flop2 data_bit2 clock_bit NULL NULL state2 NULL code_flop2
acode_flop3 data_bit3 clock_bit NULL NULL state3 NULL code_flop3

* pins code0 (lsb) to code3 (msb) at 0 V and the supply node, as in bench/code_register.spice
.model code_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
acode_dac [state0 state1 state2 state3] [level0 level1 level2 level3] code_dac
bcode_pin0 code0 0 v=v(level0)*v(vdd)
bcode_pin1 code1 0 v=v(level1)*v(vdd)
bcode_pin2 code2 0 v=v(level2)*v(vdd)
bcode_pin3 code3 0 v=v(level3)*v(vdd)

* the code the pins must hold, stepped at each clock edge, for
* bench/code_check.spice and the bench's figures
vvalue code_value 0 pwl(0 {start} {at1} {start} {at1 + 1n} {to1} {at2} {to1} {at2 + 1n} {to2}
+ {at3} {to2} {at3 + 1n} {to3} {at4} {to3} {at4 + 1n} {to4} {at5} {to4} {at5 + 1n} {to5})
.ends code_steps
