set pair [spevra::pair {name amp_pair units 1 tie vss}]
spevra::new_cell other_cell
spevra::place $pair 0 0
return $pair
