incr ::subcell_runs
return [spevra::unit {name sub_unit}]
