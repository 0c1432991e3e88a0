return [spevra::cmim {name cmim_1124 unit 10 weights {1 1 2 4} top t bottoms {b0 b1 b2 b3}}]
