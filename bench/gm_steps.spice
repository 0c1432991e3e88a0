* included inside a control block after a transient with the vd steps of
* bench/temp.sch: Gm in nS from the output current at the end of the +2 mV
* and of the -2 mV step, left in gm_step of the transient's plot
let iout = (i(Voutp) - i(Voutn))/2
meas tran current_plus find iout at=13.9m
meas tran current_minus find iout at=17.9m
let gm_step = (current_plus - current_minus)/4e-3*1e9
