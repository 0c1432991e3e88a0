* solver options of the whole-block benches
* abstol: Gm at code 0 is taken from steps of a few pA
* reltol: Gm is a difference of currents of a few nA
* gmin: the default 1 pS across every junction moves nanoamp operating points
* rshunt: nodes held only by junctions and off devices need a path to ground
* itl1, itl2: operating points from a dead start take hundreds of iterations
* method: gear damps the ringing of trapezoidal steps on nanoamp nodes
.options abstol=1e-14 reltol=1e-6 gmin=1e-15 rshunt=1e15 itl1=1000 itl2=1000 method=gear
