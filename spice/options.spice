* Ouray-Trip solver options
* Backward Euler with a tight truncation tolerance, because faster settings
* (maxord=2, a looser trtol) stop with "timestep too small" at decisions near
* balance in some decks. Decks that hold XSPICE bridges raise maxord to 2
* themselves, because ngspice 45 overruns the heap for each bridge under
* maxord=1. KLU in place of Sparse 1.3 solves the same equations: on the trip
* deck's first 60 us at tt it took 373 s against 572 s for the same points.
.option method=gear maxord=1 reltol=1e-4 trtol=1 rshunt=1e12 cshunt=1e-16 klu
