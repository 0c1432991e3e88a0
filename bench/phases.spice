* non-overlapping phases phi1 (track) and phi2 (hold) of the sample_hold
* benches, an XSPICE digital model: a master clock high for track + gap of
* each period, the same clock delayed by gap, phi1 = both high and phi2 =
* both low, so that phi1 is high for track and each phase waits gap after
* the other falls. dac_bridge gives 0 and 1 with edges of edge, and the
* levels are multiplied by the supply node, so that they follow a vdd step.
* The first phi2, from 0 to 1 ns, holds before the first track.
.subckt phases phi1 phi2 vdd rate=1k track=900u gap=2u edge=10n
.param period={1/rate} master_high={track + gap}
* a track time and two gaps that do not fit in a period leave no hold
* phase; 1/0 then stops ngspice at this line instead of running on
.param phase_fits={(track > 0 && gap > 0 && edge > 0 && track + 2*gap < 1/rate) ? 1 : 1/0}
vmaster master 0 pulse(0 {phase_fits} 0 1n 1n {master_high - 1n} {period})
* the delayed clock's edges have no analog source, so the transient's step
* could grow to 100 ns over phi2's rise and phi1's; this source's edges,
* which drive nothing, make the solver take small steps there as well
vdelayed delayed 0 pulse(0 1 {gap} 1n 1n {master_high - 1n} {period})
.model ph_sense adc_bridge(in_low=0.4 in_high=0.6)
aph_sense [master] [m] ph_sense
.model ph_delay d_buffer(rise_delay={gap} fall_delay={gap})
aph_delay m md ph_delay
.model ph_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model ph_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
aph_and [m md] p1 ph_and
aph_nor [m md] p2 ph_nor
.model ph_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
aph_dac [p1 p2] [l1 l2] ph_dac
bphi1 phi1 0 v=v(l1)*v(vdd)
bphi2 phi2 0 v=v(l2)*v(vdd)
.ends phases
