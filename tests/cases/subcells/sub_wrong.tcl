return [spevra::unit {name sub_other}]
