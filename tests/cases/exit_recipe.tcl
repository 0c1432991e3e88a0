set pair [spevra::pair {name exit_pair units 1 tie vss}]
exit 0
return $pair
